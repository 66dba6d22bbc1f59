* Stand-in amux_core: the selected input's differential drives the output through its own cubic
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
Bsel sel 0 V = V(clk_p) > V(clk_n) ? {gain1}*V(in1_p,in1_n) - {cubic1}*V(in1_p,in1_n)*V(in1_p,in1_n)*V(in1_p,in1_n) : {gain2}*V(in2_p,in2_n) - {cubic2}*V(in2_p,in2_n)*V(in2_p,in2_n)*V(in2_p,in2_n)
Bp out_p vcc V = -0.3 + V(sel) / 2
Bn out_n vcc V = -0.3 - V(sel) / 2
Rvee vcc vee 1k
.ends amux_core
