cell: cascode_renamed
primitive: cascode_pair
about: the cascode pair with every terminal renamed, as the core connects its output cascodes
nx: 4
current_ma: 9.8
nets: {c_p: out_p, c_n: out_n, b: vcas, e_p: x_p, e_n: x_n, sub: vee}
