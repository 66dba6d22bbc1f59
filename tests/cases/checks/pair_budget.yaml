cell: pair
checks:
  rings:
    - {kind: pair, devices: ["QA*", "QB*"]}
  budget:
    rails: [sub]
    lines:
      collector: {total: [c_p, c_n], max_ff: 15}
