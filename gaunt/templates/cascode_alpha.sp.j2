Xdut c_p c_n b e_p e_n vee {{ cell }}
Vee vee 0 {-vdd}
Vcp c_p 0 {{ collector_v }}
Vcn c_n 0 {{ collector_v }}
Vb b 0 {{ base_v }}
Iep e_p vee {{ emitter_ma }}m
Ien e_n vee {{ emitter_ma }}m

.control
* LARGE-SIGNAL ALPHA, P THEN N
op
let alpha_pct = -100 * i(vcp) / {{ emitter_ma }}e-3
print alpha_pct
let alpha_pct = -100 * i(vcn) / {{ emitter_ma }}e-3
print alpha_pct

* OWN COLLECTOR'S SHARE OF AN EMITTER STEP, P THEN N
* The other emitter stays at {{ emitter_ma }} mA, so a crossed pair reads near 0.
dc Iep {{ emitter_ma }}m {{ emitter_ma + step_ma }}m {{ step_ma }}m
let own_pct = 100 * (i(vcp)[0] - i(vcp)[1]) / {{ step_ma }}e-3
print own_pct
dc Ien {{ emitter_ma }}m {{ emitter_ma + step_ma }}m {{ step_ma }}m
let own_pct = 100 * (i(vcn)[0] - i(vcn)[1]) / {{ step_ma }}e-3
print own_pct
.endc
.end
