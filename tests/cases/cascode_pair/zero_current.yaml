cell: cascode_bad
primitive: cascode_pair
nx: 4
current_ma: 0
