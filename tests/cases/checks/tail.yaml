cell: tail
checks:
  rings:
    - {kind: tail, devices: ["Qp*", "Qn*"]}
