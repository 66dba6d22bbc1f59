Xdut {{ ports | join(' ') }} {{ cell }}
Vee {{ nets.sub }} 0 {-vdd}

* CLOCK
{% for net, level in clock.items() %}
Vclock_{{ net }} {{ net }} 0 {{ level }}
{% endfor %}

* TAILS
Itail_p {{ nets.e_p }} {{ nets.sub }} {{ tail }}
Itail_n {{ nets.e_n }} {{ nets.sub }} {{ tail }}

* COLLECTORS
* Each collector returns to one held node through its own 0 V source, which reads its current.
Vhold hold 0 {{ collector_v }}
Vout_p hold {{ nets.out_p }} 0
Vout_n hold {{ nets.out_n }} 0
Vdummy_p hold {{ nets.dummy_p }} 0
Vdummy_n hold {{ nets.dummy_n }} 0

.control
op
let steer_out_pct = 100 * (i(Vout_p) + i(Vout_n)) / (2 * {{ tail }})
print steer_out_pct

* Each tail is stepped alone. The sign shows which output its pair's current reaches.
dc Itail_p {{ tail_low }} {{ tail_high }} {{ step }}
let cross_p_pct = 100 * ((i(Vout_n)[1] - i(Vout_n)[0]) - (i(Vout_p)[1] - i(Vout_p)[0])) / {{ step }}
print cross_p_pct
dc Itail_n {{ tail_low }} {{ tail_high }} {{ step }}
let cross_n_pct = 100 * ((i(Vout_p)[1] - i(Vout_p)[0]) - (i(Vout_n)[1] - i(Vout_n)[0])) / {{ step }}
print cross_n_pct
.endc
.end
