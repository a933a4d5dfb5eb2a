* decide bench of the case
.end
