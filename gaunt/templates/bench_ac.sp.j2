{% set input_cm = '{%s + cm_drift - cm_skew / 2}' % interface.input_cm_v %}
{% set clock_cm = '{%s + cm_drift + cm_skew / 2}' % interface.clock_cm_v %}
{% set half_swing = interface.clock.swing_vpp / 2 %}
{% set inputs = ['in1_p', 'in1_n', 'in2_p', 'in2_n'] %}
{% set outputs = ['out_p', 'out_n'] %}
Xdut {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}

* COMMON-MODE SHIFTS
* Both stay at 0 unless a row's at sets them. The .param lines that signoff writes after the deck
* come last, so they win.
.param cm_drift=0 cm_skew=0

* INPUT PORTS AND TERMINATIONS
Vicm icm 0 {{ input_cm }}
{% for pin in inputs %}
Vport_{{ pin }} {{ pin }} 0 dc {{ input_cm }} ac 0 portnum {{ loop.index }} z0 50
Rterm_{{ pin }} {{ pin }} icm 50
{% endfor %}

* OUTPUT LOADS AND GAIN-2 PROBES
{% for pin in outputs %}
Cload_{{ pin }} {{ pin }} 0 30f
Eprobe_{{ pin }} probe_{{ pin }} 0 {{ pin }} 0 2
Rprobe_{{ pin }} probe_{{ pin }} port_{{ pin }} 50
Vport_{{ pin }} port_{{ pin }} 0 dc 0 ac 0 portnum {{ loop.index + 4 }} z0 50
{% endfor %}

* CLOCK AT STATIC LEVELS
Vccm ccm 0 {{ clock_cm }}
Vck ck 0 {{ half_swing }}
Eclk_p clk_p ccm ck 0 0.5
Eclk_n clk_n ccm ck 0 -0.5

.control
{% for selected in [1, 2] %}
* INPUT {{ selected }} SELECTED
{% if selected == 2 %}
alter vck dc = -{{ half_swing }}
{% endif %}
sp dec 100 1e9 300e9
write ac_in{{ selected }}.raw{% for row in range(1, 7) %}{% for column in range(1, 7) %} S_{{ row }}_{{ column }}{% endfor %}{% endfor %}


* GAIN AT THE PINS
alter vport_in{{ selected }}_p acmag = 0.5
alter vport_in{{ selected }}_n acmag = 0.5
alter vport_in{{ selected }}_n acphase = 180
ac dec 10 1e9 2e9
let pin_db = db((v(out_p) - v(out_n)) / (v(in{{ selected }}_p) - v(in{{ selected }}_n)))
meas ac pin_gain_db find pin_db at=1e9
alter vport_in{{ selected }}_p acmag = 0
alter vport_in{{ selected }}_n acmag = 0
alter vport_in{{ selected }}_n acphase = 0

{% endfor %}
.endc
.end
