cell: tail_bad
primitive: tail_array
devices: 7
resistor: {w: 2.0, l: 3.46}
current_ma: 5.94
nets: {c_p: e1p, c_n: e1n, b: vbt, sub: vee}
