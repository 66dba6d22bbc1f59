{% set half_swing = interface.clock.swing_vpp / 2 %}
Xdut {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}

* INPUTS AT ZERO DIFFERENTIAL
V1p in1_p 0 {{ interface.input_cm_v }}
V1n in1_n 0 {{ interface.input_cm_v }}
V2p in2_p 0 {{ interface.input_cm_v }}
V2n in2_n 0 {{ interface.input_cm_v }}

* CLOCK
Vccm ccm 0 {{ interface.clock_cm_v }}
Vck ck 0 {{ half_swing }}
Ecp clk_p ccm ck 0 0.5
Ecn clk_n ccm ck 0 -0.5

.control
* INPUT 1 SELECTED
op
let offset_in1_mv = 1000 * (v(out_p) - v(out_n))
print offset_in1_mv

* INPUT 2 SELECTED
alter vck dc = -{{ half_swing }}
op
let offset_in2_mv = 1000 * (v(out_p) - v(out_n))
print offset_in2_mv
.endc
.end
