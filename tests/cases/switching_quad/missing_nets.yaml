cell: quad_bad
primitive: switching_quad
current_ma: 9.8
nx: 4
