cell: two_pairs
checks:
  rings:
    - {kind: pair, devices: ["QA*", "QB*"]}
