* block, a hand case in the form of Magic's RC extraction
.subckt block in_p in_n out_p out_n vcc vee
XQ1 x_n in_p e_p vee npn13g2 nx=1
XQ2 x_p in_n e_n vee npn13g2 nx=1
Rw0 out_p out_p__label6xn0 1.2
Rw1 out_p out_p__w_10_20t0 0.8
Rw2 out_n out_n__label6xn1 1.2
Rw3 e_p e_p__a1 0.5
Rw4 e_n e_n__b2 0.5
Cw0 x_p vee 6f
Cw1 x_n vee 6.5f
Cw2 x_n x_p 2f
Cw3 d_p x_p 0.5f
Cw5 d_p vee 3f
Cw7 out_p__label6xn0 vee 4f
Cw8 out_p__w_10_20t0 x_p 1.25f
Cw9 out_p__label6xn0 out_p__w_10_20t0 9f
Cw10 out_n__label6xn1 vee 5f
Cw11 out_n__label6xn1 out_p__label6xn0 0.5f
Cw12 out_pad vee 7f
Cw13 e_p vee 3f
Cw14 e_p__a1 vcc 1f
Cw15 e_p__a1 e_n 1f
Cw16 e_p e_n__b2 0.5f
Cw17 e_p__a1 e_p 6f
Cw18 e_n__b2 vee 2f
Cw19 e_p__a1 x_p 0.25f
.ends block
