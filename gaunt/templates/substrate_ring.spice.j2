.subckt {{ cell }} {{ ports | join(' ') }}
XQ0 {{ nets['ref'] }} {{ nets['ref'] }} e {{ nets['sub'] }} npn13G2 Nx=1 le=0.9u we=0.07u
XR0 e {{ nets['sub'] }} {{ nets['sub'] }} {{ resistor.kind }} w={{ resistor.w | um }} l={{ resistor.l | um }}
.ends {{ cell }}
