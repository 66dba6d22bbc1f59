cell: degpair_unknown_key
primitive: degenerated_pair
units: 4
emitter_length: 0.9
re_p: {w: 4.5, l: 0.55, series: 2}
re_n: {w: 4.5, l: 0.55, series: 2}
