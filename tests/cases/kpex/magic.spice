* The pair as Magic extracts it with resistance: out_p is split into pieces and holds nothing on its
* own node, and net_1_2 is a shape of no net, tied to ground.
.subckt pair in_p in_n out_p out_n vcc vee
X0 vcc__t0 out_p__t1 vee rppd l=2.85u w=3.6u b=0
X1 vcc out_n vee rppd l=2.85u w=3.6u b=0
X2 e vee vee rppd l=3.46u w=2u b=0
XQp x_p in_p e vee npn13g2 nx=1
XQn x_n in_n e vee npn13g2 nx=1
XQcp out_p vcc x_p vee npn13g2 nx=1
XQcn out_n vcc x_n vee npn13g2 nx=1
Rw0 out_p out_p__n0 1.5
Rw1 out_p__n0 out_p__t1 2.5
Rw2 vcc vcc__t0 0.5
Rfloat0 net_1_2 0 1e15
C0 out_p__n0 vee 4f
C1 out_p__t1 vee 5f
C2 out_p__t1 vcc__t0 1f
C3 out_p__n0 x_p 1.5f
C4 out_p__t1 out_n 0.5f
C5 out_p__n0 net_1_2 1f
C6 net_1_2 vee 2f
C7 out_p__n0 out_p__t1 3f
C8 x_p vee 12f
C9 x_p vcc 8f
C10 x_p e 6f
C11 x_p in_p 2.5f
C12 x_n vee 20f
C13 e vee 10f
.ends pair
