cell: load_bad
primitive: load_array
resistor: {kind: rppd, w: 0.4, l: 2.85, parallel: 5}
current_ma: 1
