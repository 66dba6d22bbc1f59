cell: odd_units
primitive: degenerated_pair
units: 3
re_p: {w: 4.5, l: 0.55, series: 2}
re_n: {w: 4.5, l: 0.55, series: 2}
