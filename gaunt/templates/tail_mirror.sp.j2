Xdut {{ ports | join(' ') }} {{ cell }}
Vee {{ nets.sub }} 0 {-vdd}

* REFERENCE
* The core's reference: a diode-connected npn13G2 over one unit of the tail's size. A unity buffer
* drives the tails' bases, so the reference's emitter takes all of Iref.
Iref 0 ref {{ reference }}
XQref ref ref eref {{ nets.sub }} npn13G2 Nx=1 le=0.9u we=0.07u
XRref eref {{ nets.sub }} {{ nets.sub }} {{ unit.kind }} w={{ unit.w | um }} l={{ unit.l | um }}
Ebuf {{ nets.b }} 0 ref 0 1

* COLLECTORS
* Held {{ collector_v }} V above vee, each through its own source, which reads the tail's current.
Vcp {{ nets.c_p }} {{ nets.sub }} {{ collector_v }}
Vcn {{ nets.c_n }} {{ nets.sub }} {{ collector_v }}

.control
* TAIL CURRENTS, P THEN N
op
let tail_ma = -1000 * i(Vcp)
print tail_ma
let tail_ma = -1000 * i(Vcn)
print tail_ma
let match_pct = 200 * (i(Vcp) - i(Vcn)) / (i(Vcp) + i(Vcn))
print match_pct

* COPY RATIO OF A REFERENCE STEP, P THEN N
dc Iref {{ low }} {{ high }} {{ step }}
let ratio = (i(Vcp)[0] - i(Vcp)[1]) / {{ step }}
print ratio
let ratio = (i(Vcn)[0] - i(Vcn)[1]) / {{ step }}
print ratio
.endc
.end
