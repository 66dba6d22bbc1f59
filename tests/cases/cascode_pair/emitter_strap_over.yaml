cell: cascode_bad
primitive: cascode_pair
nx: 1
current_ma: 3.011
