.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
Bselect select 0 v = v(clk_p) > v(clk_n) ? v(in1_p) - v(in1_n) + {leak1} * (v(in2_p) - v(in2_n)) : v(in2_p) - v(in2_n) + {leak2} * (v(in1_p) - v(in1_n))
Edrive_p drive_p 0 select 0 0.25
Edrive_n drive_n 0 select 0 -0.25
Rout_p drive_p series_p {rout}
Rout_n drive_n series_n {rout}
Lout_p series_p out_p {lout}
Lout_n series_n out_n {lout}
.ends
