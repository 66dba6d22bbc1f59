{% set half_swing = interface.clock.swing_vpp / 2 %}
{% set period = (1000 / interface.clock.frequency_ghz) | round(4) %}
{% set edge = (interface.clock.edge_ps / 0.8) | round(4) %}
{% set periods = 24 %}  {# two periods more than the 40 measured symbols need, for the output's lag #}
Xdut {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}
Cp out_p 0 30f
Cn out_n 0 30f

* INPUTS
Vicm icm 0 {{ interface.input_cm_v }}
Vd1 d1 0 {{ interface.static_v }}
E1p in1_p icm d1 0 0.5
E1n in1_n icm d1 0 -0.5
Vd2 d2 0 -{{ interface.static_v }}
E2p in2_p icm d2 0 0.5
E2n in2_n icm d2 0 -0.5

* CLOCK
* The clock starts at a rising crossing, so the operating point that the transient starts from
* heats both switch pairs alike. Started in one clock state, the switches' self-heating (about 5 ns)
* was still settling at the end of the run, and the two inputs' errors differed by 2 points.
Vccm ccm 0 {{ interface.clock_cm_v }}
Vck ck 0 pwl(0 0 {{ (edge / 2) | round(4) }}p {{ half_swing }} {{ (period / 2 - edge / 2) | round(4) }}p {{ half_swing }}
+ {{ (period / 2 + edge / 2) | round(4) }}p -{{ half_swing }} {{ (period - edge / 2) | round(4) }}p -{{ half_swing }} {{ period }}p 0) r=0
Ecp clk_p ccm ck 0 0.5
Ecn clk_n ccm ck 0 -0.5

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* STATIC LEVELS
* Each point of this sweep is the operating point of one clock state, input 2 selected first.
dc vck -{{ half_swing }} {{ half_swing }} {{ interface.clock.swing_vpp }}
let vout = v(out_p) - v(out_n)
wrdata settle_static.txt vout

* CLOCKED
tran 0.25p {{ (periods * period + edge) | round(4) }}p 0 0.25p
let clock = v(clk_p) - v(clk_n)
let vout = v(out_p) - v(out_n)
let vin1 = v(in1_p) - v(in1_n)
let vin2 = v(in2_p) - v(in2_n)
wrdata settle_tran.txt clock vout vin1 vin2
.endc
.end
