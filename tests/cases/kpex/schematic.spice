* A cascoded pair on one tail resistor, the schematic that names klayout-pex's nodes.
.subckt pair in_p in_n out_p out_n vcc vee
XQp x_p in_p e vee npn13G2 Nx=1 le=0.9u we=0.07u
XQn x_n in_n e vee npn13G2 Nx=1 le=0.9u we=0.07u
XQcp out_p vcc x_p vee npn13G2 Nx=1 le=0.9u we=0.07u
XQcn out_n vcc x_n vee npn13G2 Nx=1 le=0.9u we=0.07u
XRp vcc out_p vee rppd w=3.6u l=2.85u
XRn vcc out_n vee rppd w=3.6u l=2.85u
XRt e vee vee rppd w=2u l=3.46u
.ends pair
