* a bench that ends without .end
VDD vdd 0 1.2
.control
op
let current_na = -1e9*i(VDD)
echo "current_na = $&current_na"
.endc
