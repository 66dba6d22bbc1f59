cell: tail_bad
primitive: tail_array
devices: [8
resistor: {w: 2.0, l: 3.46}
