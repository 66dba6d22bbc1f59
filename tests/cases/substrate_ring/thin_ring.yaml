cell: ring_bad
primitive: substrate_ring
group: bias
width: 0.2
resistor: {w: 2.0, l: 3.46}
