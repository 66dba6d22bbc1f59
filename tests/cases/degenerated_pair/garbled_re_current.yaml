cell: degpair_bad
primitive: degenerated_pair
units: 4
re_p: {w: 3.6, l: 2.85, parallel: 3}
re_n: {w: 3.6, l: 2.85, parallel: 3}
re_ma: lots
