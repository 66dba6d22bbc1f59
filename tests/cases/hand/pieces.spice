* Output nets split into pieces by an RC extraction, with capacitors on each piece.
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
R1 out_p out_p__a1 1.5
C1 out_p vee 2f
C2 out_p__a1 vee 3f
C3 out_n__b2 vcc 4f
C4 out_p__a1 out_n__b2 0.5f
.ends amux_core
