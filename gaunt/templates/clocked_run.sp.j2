.include "{{ models }}"
.include "{{ circuit }}"
{{ dut }} {{ ports | join(' ') }} {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}

* INPUTS
{% for pin, source in inputs.items() %}
V{{ pin }} {{ pin }} 0 {{ source }}
{% endfor %}

* CLOCK
Vclk_p clk_p 0 PULSE({{ clock.low }} {{ clock.high }} 0 {{ clock.edge }} {{ clock.edge }} {{ clock.width }} {{ clock.period }})
Vclk_n clk_n 0 PULSE({{ clock.high }} {{ clock.low }} 0 {{ clock.edge }} {{ clock.edge }} {{ clock.width }} {{ clock.period }})

.control
set filetype=ascii
save i(vee) v(clk_p) v(clk_n){% for pin in inputs %} v({{ pin }}){% endfor %}

{% for node in nodes %}
save v({{ node }})
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ raw }}
.endc
.end
