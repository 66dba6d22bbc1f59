.subckt {{ cell }} {{ ports | join(' ') }}
{% for device in devices %}
X{{ device.name }} {{ device.collector }} {{ nets['b'] }} {{ device.emitter }} {{ nets['sub'] }} npn13G2 Nx=1 le=0.9u we=0.07u
XR{{ device.name[1:] }} {{ device.emitter }} {{ nets['sub'] }} {{ nets['sub'] }} {{ unit.kind }} w={{ unit.w | um }} l={{ unit.l | um }}
{% endfor %}
.ends {{ cell }}
