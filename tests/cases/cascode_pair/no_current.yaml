cell: cascode_bad
primitive: cascode_pair
nx: 4
