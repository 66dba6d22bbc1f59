cell: tail_narrow
primitive: tail_array
about: six devices a tail over narrow units, under the least collector bus
devices: 6
resistor: {w: 1.0, l: 1.73}
current_ma: 2.0
nets: {c_p: tail_p, c_n: tail_n, b: base, sub: sub}
checks:
  rings:
    - {kind: tail, devices: ["Qp*", "Qn*"]}
  routes:
    - [tail_p, tail_n]
