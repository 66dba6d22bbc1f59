cell: pair
checks:
  rings:
    - {kind: pair, devices: ["QA*", "QB*"]}
