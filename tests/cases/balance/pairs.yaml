cell: amux_core
checks:
  routes:
    - [in1_p, in1_n]
    - [gm1/g1p, gm1/g1n]
