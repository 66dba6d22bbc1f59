.subckt {{ cell }} {{ ports | join(' ') }}
{% for side in ('p', 'n') %}
XQ{{ side }} {{ nets['c_' + side] }} {{ nets['b'] }} {{ nets['e_' + side] }} {{ nets['sub'] }} npn13G2 Nx={{ nx }} le=0.9u we=0.07u
{% endfor %}
.ends {{ cell }}
