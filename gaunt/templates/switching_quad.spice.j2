.subckt {{ cell }} {{ ports | join(' ') }}
{% for device in devices %}
X{{ device.name }} {{ device.collector }} {{ device.base }} {{ device.emitter }} {{ sub }} npn13G2 Nx={{ nx }} le=0.9u we=0.07u
{% endfor %}
.ends {{ cell }}
