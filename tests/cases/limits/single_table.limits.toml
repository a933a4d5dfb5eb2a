kind = "analog"

[spec]
name = "delay"
max = 400
