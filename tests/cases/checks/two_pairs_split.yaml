cell: two_pairs
checks:
  rings:
    - {kind: pair, devices: ["gm1/QA*", "gm2/QB*"]}
