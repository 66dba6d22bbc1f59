cell: ring_bad
primitive: substrate_ring
group: bias
clearance: 0.5
resistor: {w: 2.0, l: 3.46}
