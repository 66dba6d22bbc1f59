cell: cascode_bad
primitive: cascode_pair
current_ma: 9.8
nets: {c_p: out, c_n: out, b: vcas, e_p: x_p, e_n: x_n, sub: vee}
