kind = "analog"

[[spec]]
name = "delay"
max = 400
max = 300
