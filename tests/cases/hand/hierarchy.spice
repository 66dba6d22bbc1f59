.subckt load a b
C0 a b 2f
.ends
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
X0 out_p vee load
C1 out_n vee 1f
.ends
