# a comment line
kind = "analog"   # a trailing comment

[[corner]]
name = "ss_cold"
vdd = 1.08
temp = -40

[[spec]]
name = "delay"
max = 400  # ps
corners = ["ss_cold", "tt"]
at = {temp = 27, vdd = 1.2}
stretch = true
