{% set input_cm = '{%s + cm_drift - cm_skew / 2}' % interface.input_cm_v %}
{% set clock_cm = '{%s + cm_drift + cm_skew / 2}' % interface.clock_cm_v %}
{% set half_swing = interface.clock.swing_vpp / 2 %}
{% set small_amplitude = 0.005 %}
{% set full_amplitude = interface.full_scale_vpp / 2 %}
{% set sine = "1g" %}
Xdut {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}
Cp out_p 0 30f
Cn out_n 0 30f

* COMMON-MODE SHIFTS
* Both stay at 0 unless a row's at sets them. The .param lines that signoff writes after the deck
* come last, so they win.
.param cm_drift=0 cm_skew=0

* INPUTS
Vicm icm 0 {{ input_cm }}
Vd1 d1 0 dc 0 sin(0 0 {{ sine }})
E1p in1_p icm d1 0 0.5
E1n in1_n icm d1 0 -0.5
Vd2 d2 0 dc 0 sin(0 0 {{ sine }})
E2p in2_p icm d2 0 0.5
E2n in2_n icm d2 0 -0.5

* CLOCK
Vccm ccm 0 {{ clock_cm }}
Vck ck 0 {{ half_swing }}
Ecp clk_p ccm ck 0 0.5
Ecn clk_n ccm ck 0 -0.5

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* DC TRANSFER CURVES
* Both sweeps run ahead of every transient. A sweep that follows a transient here started from the
* transient's last state and settled on a false solution with cold thermal nodes.
dc vd1 -0.6 0.6 2m
let vout = v(out_p) - v(out_n)
let vin = v(in1_p) - v(in1_n)
wrdata large_dc_in1.txt vin vout
alter vck dc = -{{ half_swing }}
dc vd2 -0.6 0.6 2m
let vout = v(out_p) - v(out_n)
let vin = v(in2_p) - v(in2_n)
wrdata large_dc_in2.txt vin vout

* INPUT 1 SELECTED
alter vck dc = {{ half_swing }}
{% for amplitude, name in [(small_amplitude, "small"), (full_amplitude, "full")] %}
alter @vd1[sin] = [ 0 {{ amplitude }} {{ sine }} ]
tran 2p 2n 0 2p
let vout = v(out_p) - v(out_n)
let vin = v(in1_p) - v(in1_n)
let input_cm = (v(in1_p) + v(in1_n)) / 2
let clock_cm = (v(clk_p) + v(clk_n)) / 2
wrdata large_{{ name }}_in1.txt vin vout input_cm clock_cm
{% endfor %}
alter @vd1[sin] = [ 0 0 {{ sine }} ]

* INPUT 2 SELECTED
alter vck dc = -{{ half_swing }}
{% for amplitude, name in [(small_amplitude, "small"), (full_amplitude, "full")] %}
alter @vd2[sin] = [ 0 {{ amplitude }} {{ sine }} ]
tran 2p 2n 0 2p
let vout = v(out_p) - v(out_n)
let vin = v(in2_p) - v(in2_n)
let input_cm = (v(in2_p) + v(in2_n)) / 2
let clock_cm = (v(clk_p) + v(clk_n)) / 2
wrdata large_{{ name }}_in2.txt vin vout input_cm clock_cm
{% endfor %}
.endc
.end
