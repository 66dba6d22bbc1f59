cell: degpair_eq
primitive: degenerated_pair
about: a density section with a source of currents that the check does not know
units: 4
re_p: {w: 4.5, l: 0.55, series: 2}
re_n: {w: 4.5, l: 0.55, series: 2}
checks:
  density: measured
