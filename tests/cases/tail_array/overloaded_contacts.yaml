cell: tail_bad
primitive: tail_array
about: just past 8 heads of 6 contacts, 14.4 mA
devices: 8
resistor: {w: 2.0, l: 3.46}
current_ma: 14.41
nets: {c_p: e1p, c_n: e1n, b: vbt, sub: vee}
