.param tail = {{ tail_ma }}m
Xdut c_p c_n b_p b_n e_p e_n vee {{ cell }}
Vee vee 0 {-vdd}
Vcp c_p 0 {{ collector_v }}
Vcn c_n 0 {{ collector_v }}
Vcm cm 0 {{ base_v }}
Ed b_p cm vd 0 0.5
Edn b_n cm vd 0 -0.5
Vd vd 0 0
Itp e_p vee {tail}
Itn e_n vee {tail}

.control
dc Vd -{{ step_v }} {{ step_v }} {{ step_v }}
let idiff = i(Vcn) - i(Vcp)
let gm_ms = 1000 * (idiff[2] - idiff[0]) / (2 * {{ step_v }})
let ic_ma = -1000 * i(Vcp)[1]
print gm_ms ic_ma
.endc
.end
