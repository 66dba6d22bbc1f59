.subckt {{ cell }} {{ ports | join(' ') }}
{% for side in ('p', 'n') %}
{% for unit in range(units) %}
XQ{{ side }}{{ unit }} {{ nets['c_' + side] }} {{ nets['b_' + side] }} {{ nets['e_' + side] }} {{ nets['sub'] }} npn13G2 Nx=1 le=0.9u we=0.07u
{% endfor %}
{% endfor %}
{% for side in ('p', 'n') %}
{% set array = resistors[side] %}
{% for group in range(array.series) %}
{% for unit in range(array.parallel) %}
XR{{ side }}{{ group }}_{{ unit }} {{ nets['e_' + side] if group == 0 else 're_' + side + '_' + group|string }} {{ 'mid' if group == array.series - 1 else 're_' + side + '_' + (group + 1)|string }} {{ nets['sub'] }} {{ array.kind }} w={{ array.w | um }} l={{ array.l | um }}
{% endfor %}
{% endfor %}
{% endfor %}
.ends {{ cell }}
