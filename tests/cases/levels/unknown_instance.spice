* a cell with a capacitor among its devices
.subckt mixed a b vee
XQ1 a a b vee npn13G2 Nx=1 le=0.9u we=0.07u
XC1 a b cap_cmim w=5u l=5u
.ends mixed
