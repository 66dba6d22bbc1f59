cell: degpair_eq
primitive: degenerated_pair
about: degpair_eq with a degeneration that names a net the layout does not have
units: 4
re_p: {w: 4.5, l: 0.55, series: 2}
re_n: {w: 4.5, l: 0.55, series: 2}
checks:
  rings:
    - {kind: pair, devices: ["QA*", "QB*"]}
  routes:
    - [c_p, c_n]
    - [b_p, b_n]
    - [e_p, e_n]
  density: design
  paths:
    degeneration: [[e_p, e_x, mid]]
