{% macro r(name, a, b, unit) %}X{{ name }} {{ a }} {{ b }} {{ nets['vee'] }} {{ unit.kind }} w={{ unit.w | um }} l={{ unit.l | um }}{% endmacro %}
.subckt {{ cell }} {{ ports | join(' ') }}
{{ r('Rref', nets['vcc'], nets['vbt'], reference) }}
XQref {{ nets['vbt'] }} {{ nets['vbt'] }} tref {{ nets['vee'] }} npn13G2 Nx=1 le=0.9u we=0.07u
{{ r('Rtref', 'tref', nets['vee'], tail) }}
{{ r('Rcas1', nets['vcc'], nets['vcas'], cascode_top) }}
{{ r('Rcas2', nets['vcas'], nets['vee'], cascode_bottom) }}
.ends {{ cell }}
