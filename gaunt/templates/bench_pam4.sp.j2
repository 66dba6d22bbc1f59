{% set half_swing = interface.clock.swing_vpp / 2 %}
{% set full_scale = interface.full_scale_vpp %}
{% set period = (1000 / interface.clock.frequency_ghz) | round(4) %}
{% set edge = (interface.clock.edge_ps / 0.8) | round(4) %}
{% set periods = 68 %}
{% set seed = 421 %}
{% set in1_phase = 0.75 %}
{# PRBS9 (x^9 + x^5 + 1), two bits a symbol: input 1 takes the first symbols, input 2 the next ones #}
{% set prbs = namespace(state=seed, symbols=[]) %}
{% for n in range(2 * (periods + 2)) %}
{% set symbol = namespace(value=0) %}
{% for bit in range(2) %}
{% set feedback = (prbs.state // 256 + prbs.state // 16) % 2 %}
{% set prbs.state = (prbs.state * 2 + feedback) % 512 %}
{% set symbol.value = symbol.value * 2 + feedback %}
{% endfor %}
{% set prbs.symbols = prbs.symbols + [symbol.value] %}
{% endfor %}
{% macro dac(name, node, symbols, phase) %}
{{ name }} {{ node }} 0 pwl(0 {{ (full_scale * (symbols[0] / 3 - 0.5)) | round(6) }}
{% for n in range(symbols | length - 1) %}
{% set middle = (n + phase) * period %}
+ {{ (middle - edge / 2) | round(4) }}p {{ (full_scale * (symbols[n] / 3 - 0.5)) | round(6) }} {{ (middle + edge / 2) | round(4) }}p {{ (full_scale * (symbols[n + 1] / 3 - 0.5)) | round(6) }}
{% endfor %}
+ )
{% endmacro %}
Xdut {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}
Cp out_p 0 30f
Cn out_n 0 30f

* DACS
* Each DAC changes its code once a clock period, in the middle of the half period in which its input
* is deselected. Input 1 changes {{ in1_phase }} of a period after each rising crossing of clk_p - clk_n, and
* input 2 half a period later. With {{ edge }} ps edges, input 1 may change anywhere from
* {{ (0.5 + edge / 2 / period) | round(2) }} to {{ (1 - edge / 2 / period) | round(2) }} of a period after that crossing and still hold while selected.
Vicm icm 0 {{ interface.input_cm_v }}
{{ dac("Vd1", "d1", prbs.symbols[:periods + 2], in1_phase) -}}
E1p in1_p icm d1 0 0.5
E1n in1_n icm d1 0 -0.5
{{ dac("Vd2", "d2", prbs.symbols[periods + 2:], in1_phase + 0.5) -}}
E2p in2_p icm d2 0 0.5
E2n in2_n icm d2 0 -0.5

* CLOCK
* The clock starts at a rising crossing, so the operating point that the transient starts from
* heats both switch pairs alike; the switches' self-heating takes about 5 ns to settle.
Vccm ccm 0 {{ interface.clock_cm_v }}
Vck ck 0 pwl(0 0 {{ (edge / 2) | round(4) }}p {{ half_swing }} {{ (period / 2 - edge / 2) | round(4) }}p {{ half_swing }}
+ {{ (period / 2 + edge / 2) | round(4) }}p -{{ half_swing }} {{ (period - edge / 2) | round(4) }}p -{{ half_swing }} {{ period }}p 0) r=0
Ecp clk_p ccm ck 0 0.5
Ecn clk_n ccm ck 0 -0.5

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.25p {{ (periods * period + edge) | round(4) }}p 0 0.25p
let clock = v(clk_p) - v(clk_n)
let vout = v(out_p) - v(out_n)
let vin1 = v(in1_p) - v(in1_n)
let vin2 = v(in2_p) - v(in2_n)
wrdata pam4_tran.txt clock vout vin1 vin2
.endc
.end
