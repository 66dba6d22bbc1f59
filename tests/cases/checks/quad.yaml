cell: quad
checks:
  rings:
    - {kind: quad, devices: ["QS*"]}
    - {kind: bias, devices: [QR]}
