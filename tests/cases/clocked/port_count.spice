* Garbled: a subcircuit call with one node short.
.subckt single c b e s
XQ c b e s npn13G2 Nx=1 le=0.9u we=0.07u
.ends single
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
X1 out_p clk_p ga single
.ends amux_core
