cell: quad_bad
primitive: switching_quad
nx: 4
