cell: route_twice
primitive: differential_route
about: two crossings on Metal2 bridged on Metal3, every terminal renamed
metal: Metal2
width: 0.6
spacing: 0.4
length: 30.0
crossings: [6.0, 18.0]
end_resistor: {w: 1.0, l: 2.0}
nets: {p: out_p, n: out_n, sub: vss}
