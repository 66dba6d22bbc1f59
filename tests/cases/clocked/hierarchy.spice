* The reference through two levels of subcircuits.
.subckt single c b e s
XQ c b e s npn13G2 Nx=1 le=0.9u we=0.07u
.ends single

.subckt pair col_a col_b base_a base_b tail sub
XQleft col_a base_a tail sub npn13G2 Nx=1 le=0.9u we=0.07u
Xright col_b base_b inner sub single
XRdeg inner tail sub rppd w=1u l=1u
.ends pair

.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
Xswitch out_p out_n clk_p clk_n ga vee pair
Xgm ga ga in1_p in1_n ea vee pair
XRa ea vee vee rppd w=1u l=1u
.ends amux_core
