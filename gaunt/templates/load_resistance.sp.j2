Xdut a b vee {{ cell }}
Vee vee 0 {-vdd}
Vb b 0 0
Ia 0 a {{ test_ma }}m

.control
op
let r_ohm = v(a) / {{ test_ma }}e-3
print r_ohm
.endc
.end
