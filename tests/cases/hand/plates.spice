* Two pairs of plates of 200 um2 at 1 um in oxide of relative permittivity 3.9, 6.906 fF each:
* one pair from out_p to out_n, the other from out_n to vee.
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
C0 out_p out_n 6.906f
C1 out_n vee 6.906f
.ends
