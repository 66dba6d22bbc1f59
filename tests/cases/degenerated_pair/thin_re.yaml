cell: degpair_bad
primitive: degenerated_pair
units: 4
re_p: {w: 1.0, l: 2.0}
re_n: {w: 1.0, l: 2.0}
re_ma: 0.5
