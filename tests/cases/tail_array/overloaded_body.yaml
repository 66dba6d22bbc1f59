cell: tail_bad
primitive: tail_array
about: just past 8 rppd bodies 1 um wide, 9.6 mA
devices: 8
resistor: {w: 1.0, l: 1.73}
current_ma: 9.61
nets: {c_p: e1p, c_n: e1n, b: vbt, sub: vee}
