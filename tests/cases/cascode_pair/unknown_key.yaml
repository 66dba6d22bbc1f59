cell: cascode_bad
primitive: cascode_pair
current_ma: 9.8
units: 4
