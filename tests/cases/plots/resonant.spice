* Stand-in amux_core: each input through its own second-order low-pass, the selected one to the output
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
* The selection turns over within 0.1 ps of each clock crossing and is flat at the static clock levels
* of the ac bench.
Bweight weight 0 V = 0.5 + 0.5 * tanh(V(clk_p, clk_n) / 2m)

* INPUT PATHS
Ein1 drive1 0 in1_p in1_n 1
R1 drive1 series1 {r1}
L1 series1 path1 {l1}
C1 path1 0 {c1}
Ein2 drive2 0 in2_p in2_n 1
R2 drive2 series2 {r2}
L2 series2 path2 {l2}
C2 path2 0 {c2}

* SELECTION AND OUTPUT
Bsel sel 0 V = {gain} * (V(weight) * (V(path1) + {leak1} * V(path2)) + (1 - V(weight)) * (V(path2) + {leak2} * V(path1)))
Bp out_p vcc V = -0.3 + V(sel) / 2
Bn out_n vcc V = -0.3 - V(sel) / 2
Rvee vcc vee 1k
.ends amux_core
