cell: degpair_bad
primitive: degenerated_pair
units: 4
re_p: {w: 4.5, l: 0.55}
re_n: {w: 5.71, l: 0.55}
re_ma: 3.0
