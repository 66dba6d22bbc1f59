* Stand-in amux_core: the selected input, scaled by gain, through a first-order lag of time constant tau
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
* The selection turns over within 0.1 ps of each clock crossing. A hard switch let ngspice's time
* step move the turn by more than the comparison allows.
Bweight weight 0 V = 0.5 + 0.5 * tanh(V(clk_p, clk_n) / 2m)
Bsel sel 0 V = {gain} * (V(weight) * V(in1_p, in1_n) + (1 - V(weight)) * V(in2_p, in2_n))
Rlag sel lag 1k
Clag lag 0 {tau / 1k}
Bp out_p vcc V = -0.3 + V(lag) / 2
Bn out_n vcc V = -0.3 - V(lag) / 2
Rvee vcc vee 1k
.ends amux_core
