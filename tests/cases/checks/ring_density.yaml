cell: degpair_eq
primitive: substrate_ring
about: a density section on a primitive that gives no design currents
group: bias
resistor: {w: 2.0, l: 3.46}
checks:
  density: design
