.subckt {{ cell }} {{ ports | join(' ') }}
{% for group in range(array.series) %}
{% set ends = (nodes[group], nodes[group + 1]) if group % 2 == 0 else (nodes[group + 1], nodes[group]) %}
{% for unit in range(array.parallel) %}
XR{{ group * array.parallel + unit }} {{ ends[0] }} {{ ends[1] }} {{ nets['sub'] }} {{ array.kind }} w={{ array.w | um }} l={{ array.l | um }}
{% endfor %}
{% endfor %}
* DUMMIES
XRD0 {{ nets['sub'] }} {{ nets['sub'] }} {{ nets['sub'] }} {{ array.kind }} w={{ array.w | um }} l={{ array.l | um }}
XRD1 {{ nets['sub'] }} {{ nets['sub'] }} {{ nets['sub'] }} {{ array.kind }} w={{ array.w | um }} l={{ array.l | um }}
.ends {{ cell }}
