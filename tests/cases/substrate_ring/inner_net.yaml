cell: ring_bad
primitive: substrate_ring
group: bias
resistor: {w: 2.0, l: 3.46}
nets: {ref: e, sub: vee}
