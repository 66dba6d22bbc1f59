cell: load_bad
primitive: load_array
resistor: {kind: rsil, w: 2.0, l: 4.0}
current_ma: 2.5
