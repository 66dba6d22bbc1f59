cell: quad_shared
primitive: switching_quad
about: the largest devices, with all four bases on one net
nx: 10
current_ma: 9.8
nets: {e_p: g_p, e_n: g_n, b_p_out: bias, b_p_dummy: bias, b_n_out: bias, b_n_dummy: bias,
       out_p: x_p, out_n: x_n, dummy_p: d_p, dummy_n: d_n, sub: vee}
