Xdut ref vee {{ cell }}
Vee vee 0 {-vdd}
Iref 0 ref {{ current_ma }}m

* HAND VBE
* nf VT ln(I/IS(T)) with the VBIC law IS(T) = IS (rT^xis exp(-ea (1 - rT) / VT))^(1/nf), rT = T/Tnom. IS, nf,
* xis and ea are the typical card's values for Nx = 1 (npn13G2_NX_vbic in sg13g2_hbt_mod.lib).
.param kq = 8.617333e-5
.param tnom = {{ tnom_c }} + 273.15
Bhand hand 0 V = {{ nf }} * kq * (temper + 273.15) * ln({{ current_ma }}m / {{ is_a }})
+ - {{ xis }} * kq * (temper + 273.15) * ln((temper + 273.15) / tnom) + {{ ea_v }} * (1 - (temper + 273.15) / tnom)

.control
op
let vbe_mv = 1000 * (v(ref) - v(xdut.e))
let vbe_hand_mv = 1000 * v(hand)
let vbe_excess_mv = vbe_mv - vbe_hand_mv
let r_ohm = (v(xdut.e) - v(vee)) / {{ current_ma }}e-3
print vbe_mv vbe_hand_mv vbe_excess_mv r_ohm
.endc
.end
