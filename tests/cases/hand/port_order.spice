.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_n out_p vcc vee
C0 out_p vee 1f
C1 out_n vee 1f
.ends
