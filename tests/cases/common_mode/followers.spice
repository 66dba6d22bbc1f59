* Stand-in amux_core for the clocked testbench: an emitter follower on each input and clock pin
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
XQ1p vcc in1_p e1p vee npn13G2 Nx=1 le=0.9u we=0.07u
XQ1n vcc in1_n e1n vee npn13G2 Nx=1 le=0.9u we=0.07u
XQ2p vcc in2_p e2p vee npn13G2 Nx=1 le=0.9u we=0.07u
XQ2n vcc in2_n e2n vee npn13G2 Nx=1 le=0.9u we=0.07u
XQcp vcc clk_p ecp vee npn13G2 Nx=1 le=0.9u we=0.07u
XQcn vcc clk_n ecn vee npn13G2 Nx=1 le=0.9u we=0.07u
R1p e1p vee 2k
R1n e1n vee 2k
R2p e2p vee 2k
R2n e2n vee 2k
Rcp ecp vee 2k
Rcn ecn vee 2k
Rout_p out_p vcc 1k
Rout_n out_n vcc 1k
.ends amux_core
