{% set input_cm = '{%s + cm_drift - cm_skew / 2}' % interface.input_cm_v %}
{% set clock_cm = '{%s + cm_drift + cm_skew / 2}' % interface.clock_cm_v %}
{% set half_swing = interface.clock.swing_vpp / 2 %}
Xdut {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}

* COMMON-MODE SHIFTS
* Both stay at 0 unless a row's at sets them. The .param lines that signoff writes after the deck
* come last, so they win.
.param cm_drift=0 cm_skew=0

* INPUTS
Vicm icm 0 {{ input_cm }}
Vd1 d1 0 0
E1p in1_p icm d1 0 0.5
E1n in1_n icm d1 0 -0.5
Vd2 d2 0 0
E2p in2_p icm d2 0 0.5
E2n in2_n icm d2 0 -0.5

* CLOCK
Vccm ccm 0 {{ clock_cm }}
Vck ck 0 {{ half_swing }}
Ecp clk_p ccm ck 0 0.5
Ecn clk_n ccm ck 0 -0.5

.control
* INPUT 1 SELECTED
op
let iee_ma = 1000 * i(vee)
print iee_ma
dc vd1 -0.05 0.05 0.1
let vout = v(out_p) - v(out_n)
let gain_dc = (vout[1] - vout[0]) / 0.1
print gain_dc

* INPUT 2 SELECTED
alter vck dc = -{{ half_swing }}
op
let iee_ma = 1000 * i(vee)
print iee_ma
dc vd2 -0.05 0.05 0.1
let vout = v(out_p) - v(out_n)
let gain_dc = (vout[1] - vout[0]) / 0.1
print gain_dc
.endc
.end
