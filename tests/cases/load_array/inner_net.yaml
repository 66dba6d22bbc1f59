cell: load_bad
primitive: load_array
resistor: {kind: rsil, w: 2.0, l: 4.0, series: 2}
current_ma: 1
nets: {a: joint1, b: out, sub: vee}
