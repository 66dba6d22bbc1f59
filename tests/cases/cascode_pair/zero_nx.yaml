cell: cascode_bad
primitive: cascode_pair
nx: 0
current_ma: 9.8
