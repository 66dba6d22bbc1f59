cell: routes
checks:
  antenna:
    - [a_p, a_n]
