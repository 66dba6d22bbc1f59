.subckt {{ cell }} {{ ports | join(' ') }}
{% for side in ('p', 'n') %}
{% for end in range(2) %}
XR{{ side }}{{ end }} {{ nets[side] }} {{ nets['sub'] }} {{ nets['sub'] }} {{ resistor.kind }} w={{ resistor.w | um }} l={{ resistor.l | um }}
{% endfor %}
{% endfor %}
.ends {{ cell }}
