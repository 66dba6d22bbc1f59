* Stand-in amux_core: the selected input scaled by gain, with no delay and no lag
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
* The selection turns over within 0.1 ps of each clock crossing. A hard switch would leave the
* output's turns to ngspice's time step.
Bweight weight 0 V = 0.5 + 0.5 * tanh(V(clk_p, clk_n) / 2m)
Bsel sel 0 V = {gain} * (V(weight) * V(in1_p, in1_n) + (1 - V(weight)) * V(in2_p, in2_n))
Bp out_p vcc V = -0.3 + V(sel) / 2
Bn out_n vcc V = -0.3 - V(sel) / 2
Rvee vcc vee 1k
.ends amux_core
