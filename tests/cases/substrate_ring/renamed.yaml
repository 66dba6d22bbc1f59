cell: ring_renamed
primitive: substrate_ring
about: the bias group with both terminals renamed, a wider clearance and a narrower ring
group: bias
clearance: 1.5
width: 0.8
resistor: {w: 2.0, l: 3.46}
nets: {ref: vref, sub: vee}
