cell: amux_core
checks:
  rings:
    - {kind: pair, devices: ["gm1/QA*", "gm1/QB*"]}
