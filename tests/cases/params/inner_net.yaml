cell: inner_net
primitive: degenerated_pair
units: 4
re_p: {w: 4.5, l: 0.55, series: 2}
re_n: {w: 4.5, l: 0.55, series: 2}
nets: {c_p: out_p, c_n: out_n, b_p: mid, b_n: in_n, e_p: tail_p, e_n: tail_n, sub: vee}
