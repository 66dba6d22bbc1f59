* The reference devices read through .include.
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
XQa out_p clk_p ga vee npn13G2 Nx=1 le=0.9u we=0.07u
XQb out_n clk_n ga vee npn13G2 Nx=1 le=0.9u we=0.07u
Xgm ga in1_p in1_n vee gm
.ends amux_core
.include "Included_Gm.spice"
