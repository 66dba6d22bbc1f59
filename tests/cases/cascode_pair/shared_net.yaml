cell: cascode_bad
primitive: cascode_pair
nets: {c_p: out, c_n: out, b: vcas, e_p: x_p, e_n: x_n, sub: vee}
