cell: cascode_bad
primitive: cascode_pair
current_ma: -5
