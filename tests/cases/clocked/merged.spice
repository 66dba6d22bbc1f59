* The reference with the two Gm devices on ga merged into one of two emitters, as an extraction may write it.
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
XQa out_p clk_p ga vee npn13g2 nx=1
XQb out_n clk_n ga vee npn13g2 nx=1
XQcd ga in1_p ea vee npn13g2 nx=2
XRa ea vee vee rppd w=1u l=1u
XRl vcc out_p vee rppd w=1u l=1u
.ends amux_core
