cell: quad_distinct
primitive: switching_quad
about: one emitter each, every base on its own net and every terminal renamed
nx: 1
current_ma: 2.45
nets: {e_p: tail_p, e_n: tail_n, b_p_out: sel_a, b_p_dummy: sel_b, b_n_out: sel_c, b_n_dummy: sel_d,
       out_p: load_p, out_n: load_n, dummy_p: dump_p, dummy_n: dump_n, sub: vss}
