* a bench that echoes its figure without the name = value form
VDD vdd 0 1.2
.control
op
let current_na = -1e9*i(VDD)
echo "current_na = $&current_na"
echo "current_na is $&current_na"
.endc
.end
