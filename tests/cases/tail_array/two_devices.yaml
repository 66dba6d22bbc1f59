cell: tail_two
primitive: tail_array
about: the least array, one ABBA block, with the core's second transconductor's nets
devices: 2
resistor: {w: 2.0, l: 3.46}
current_ma: 1.5
nets: {c_p: e2p, c_n: e2n, b: vbt, sub: vee}
checks:
  rings:
    - {kind: tail, devices: ["Q*"]}
  routes:
    - [e2p, e2n]
