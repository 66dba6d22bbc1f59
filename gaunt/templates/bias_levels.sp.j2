Xdut vcc vbt vcas vee {{ cell }}
Vcc vcc 0 0
Vee vee 0 {-vdd}

* REFERENCE ALONE
* A second copy has its vcas held at VCC by a source of its own, so its Rcas1 has no voltage across it
* and its vcc source carries the reference current alone.
Xheld vcc_held vbt_held vcas_held vee {{ cell }}
Vheld vcc_held 0 0
Vcas_held vcas_held 0 0

.control
op
let iref_ma = -1000 * i(vheld)
let idiv_ma = -1000 * i(vcc) - iref_ma
let vbt_v = v(vbt)
let vcas_v = v(vcas)
print iref_ma idiv_ma vbt_v vcas_v
.endc
.end
