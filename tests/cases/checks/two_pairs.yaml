cell: two_pairs
checks:
  rings:
    - {kind: pair, devices: ["gm1/QA*", "gm1/QB*"]}
    - {kind: pair, devices: ["gm2/QA*", "gm2/QB*"]}
  routes:
    - [gm1/c_p, gm1/c_n]
    - [gm2/e_p, gm2/e_n]
    - [gm1/b_p, gm2/b_p]
