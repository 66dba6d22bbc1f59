cell: cascode_bad
primitive: cascode_pair
nx: 11
current_ma: 9.8
