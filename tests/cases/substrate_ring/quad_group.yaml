cell: ring_bad
primitive: substrate_ring
group: quad
resistor: {w: 2.0, l: 3.46}
