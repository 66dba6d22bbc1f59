cell: quad_bad
primitive: switching_quad
current_ma: 9.8
nets: {e_p: g_p, e_n: g_n, b_p_out: clk_p, b_p_dummy: clk_n, b_n_out: clk_p, b_n_dummy: clk_n,
       out_p: x p, out_n: x_n, dummy_p: d_p, dummy_n: d_n, sub: vee}
