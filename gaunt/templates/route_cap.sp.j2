Xdut p n sub {{ cell }}
Vsub sub 0 0
Vp p 0 dc {{ bias_v }} ac 1
Vn n 0 dc {{ bias_v }} ac 1

.control
op
let r_p_ohm = {{ bias_v }} / -i(Vp)
let r_n_ohm = {{ bias_v }} / -i(Vn)
print r_p_ohm r_n_ohm
ac lin 1 {{ frequency_ghz }}g {{ frequency_ghz }}g
let c_p_ff = 1e15 * imag(-i(Vp)) / (2 * pi * {{ frequency_ghz }}e9)
let c_n_ff = 1e15 * imag(-i(Vn)) / (2 * pi * {{ frequency_ghz }}e9)
let c_mismatch_pct = 200 * (c_p_ff - c_n_ff) / (c_p_ff + c_n_ff)
print c_p_ff c_n_ff c_mismatch_pct
.endc
.end
