cell: top
checks:
  rings:
    - {kind: pair, devices: ["gm1/QA", "gm1/QB"]}
    - {kind: pair, devices: ["gm2/QA", "gm2/QB"]}
