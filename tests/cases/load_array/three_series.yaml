cell: load_series3
primitive: load_array
about: three narrow rsil units in series, so b lands on the upper heads and joins sit on both sides
resistor: {kind: rsil, w: 1.0, l: 2.0, series: 3}
current_ma: 0.5
