* Stand-in amux_core: every pin is held by 1 Gohm, so the testbench alone sets its level
.subckt amux_core in1_p in1_n in2_p in2_n clk_p clk_n out_p out_n vcc vee
Rin1_p in1_p vee 1g
Rin1_n in1_n vee 1g
Rin2_p in2_p vee 1g
Rin2_n in2_n vee 1g
Rclk_p clk_p vee 1g
Rclk_n clk_n vee 1g
Rout_p out_p vcc 1k
Rout_n out_n vcc 1k
Rsupply vcc vee 1k
.ends amux_core
