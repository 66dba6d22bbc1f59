cell: load_bad
primitive: load_array
resistor: {kind: rppd, w: 3.6, l: 2.85}
current_ma: 10
