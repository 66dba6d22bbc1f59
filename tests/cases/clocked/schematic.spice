* Reference for the device count: four npn13G2, flat.
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
XQa out_p clk_p ga vee npn13G2 Nx=1 le=0.9u we=0.07u
XQb out_n clk_n ga vee npn13G2 Nx=1 le=0.9u we=0.07u
XQc ga in1_p ea vee npn13G2 Nx=1 le=0.9u we=0.07u
XQd ga in1_n eb vee npn13G2 Nx=1 le=0.9u we=0.07u
XRa ea vee vee rppd w=1u l=1u
XRb eb vee vee rppd w=1u l=1u
XRl vcc out_p vee rppd w=1u l=1u
.ends amux_core
