.subckt {{ cell }} {{ ports | join(' ') }}
{% macro r(name, a, b, unit) %}X{{ name }} {{ a }} {{ b }} vee rppd w={{ unit.w | um }} l={{ unit.l | um }}{% endmacro %}
{% macro q(name, c, b, e, nx=1) %}X{{ name }} {{ c }} {{ b }} {{ e }} vee npn13G2 Nx={{ nx }} le=0.9u we=0.07u{% endmacro %}
* TRANSCONDUCTORS
{% for gm, inputs in (('1', ('in1_p', 'in1_n')), ('2', ('in2_p', 'in2_n'))) %}
{% for side, base in (('p', inputs[0]), ('n', inputs[1])) %}
{% for k in range(gm_devices) %}
{{ q('Qg' ~ gm ~ side ~ k, 'g' ~ gm ~ side, base, 'e' ~ gm ~ side) }}
{% endfor %}
{% for k in range(re['gm' ~ gm ~ '_' ~ side].parallel) %}
{{ r('Re' ~ gm ~ side ~ k, 'e' ~ gm ~ side, 'm' ~ gm, re_units['gm' ~ gm ~ '_' ~ side]) }}
{% endfor %}
{% for k in range(tail_devices) %}
{{ q('Qt' ~ gm ~ side ~ k, 'e' ~ gm ~ side, 'vbt', 't' ~ gm ~ side ~ k) }}
{{ r('Rt' ~ gm ~ side ~ k, 't' ~ gm ~ side ~ k, 'vee', units.tail) }}
{% endfor %}
{% endfor %}
{% endfor %}
* SWITCHES
{% for name, pair in switches.items() %}
{{ q('Qs' ~ name ~ 'o', pair.out, pair.out_base, pair.emitter, switch_nx) }}
{{ q('Qs' ~ name ~ 'd', pair.dummy, pair.dummy_base, pair.emitter, switch_nx) }}
{% endfor %}
* CASCODES AND LOADS
{% for branch, array, emitter, collector in (('out_p', 'out_p', 'x_p', 'out_p'), ('out_n', 'out_n', 'x_n', 'out_n'),
    ('dummy1_p', 'dummy_p', 'd1p', 'dm1p'), ('dummy1_n', 'dummy_n', 'd1n', 'dm1n'),
    ('dummy2_p', 'dummy_p', 'd2p', 'dm2p'), ('dummy2_n', 'dummy_n', 'd2n', 'dm2n')) %}
{{ q('Qc' ~ branch, collector, 'vcas', emitter, cascode_nx) }}
{% for k in range(load[array].parallel) %}
{{ r('Rl' ~ branch ~ k, 'vcc', collector, units.signal) }}
{% endfor %}
{% endfor %}
* BIAS
{{ r('Rref', 'vcc', 'vbt', bias.reference) }}
{{ q('Qref', 'vbt', 'vbt', 'tref') }}
{{ r('Rtref', 'tref', 'vee', units.tail) }}
{{ r('Rcas1', 'vcc', 'vcas', bias.cascode_top) }}
{{ r('Rcas2', 'vcas', 'vee', bias.cascode_bottom) }}
.ends {{ cell }}
