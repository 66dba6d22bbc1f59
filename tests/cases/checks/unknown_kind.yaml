cell: pair
checks:
  rings:
    - {kind: triple, devices: ["QA*"]}
