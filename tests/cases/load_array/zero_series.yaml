cell: load_bad
primitive: load_array
resistor: {kind: rsil, w: 2.0, l: 4.0, series: 0, parallel: 2}
current_ma: 1
