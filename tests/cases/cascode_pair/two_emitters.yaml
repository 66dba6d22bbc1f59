cell: cascode_nx2
primitive: cascode_pair
about: a smaller pair at 2 mA
nx: 2
current_ma: 2
