* The reference written with continuation lines, upper case and comments.
.SUBCKT AMUX_CORE in1_p in1_n in2_p in2_n clk_p clk_n
+ out_p out_n vcc vee
XQA OUT_P CLK_P GA VEE
+ NPN13G2 NX=1
+ LE=0.9U WE=0.07U
* XQX out_p clk_p ga vee npn13G2 Nx=1
XQB out_n clk_n ga vee npn13G2 Nx = 1 le = 0.9u ; inline comment npn13G2
XQC ga in1_p ea
+ vee
+ npn13G2
XQD ga in1_n eb vee npn13G2 $ Nx=1
XRA ea vee vee
+ rppd w=1u l=1u
.ENDS AMUX_CORE
