cell: route_bad
primitive: differential_route
metal: Metal3
width: 0.25
spacing: 0.6
length: 40.0
crossings: [20.0]
end_resistor: {w: 1.0, l: 2.0}
