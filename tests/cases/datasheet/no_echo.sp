* a bench that prints its figure in a way the template cannot follow
VDD vdd 0 1.2
.control
op
let current_na = -1e9*i(VDD)
print current_na
.endc
.end
