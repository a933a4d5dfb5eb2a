kind = "analog"

[[spec]]
name = "delay"
figure = "decide.delay_ps"
max = 400 ps
