cell: tail_bad
primitive: tail_array
devices: 8
resistor: {w: 2.0, l: 3.46}
nets: {c_p: e1p, c_n: e1n, b: vbt, sub: vee}
