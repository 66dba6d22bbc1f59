cell: routes
checks:
  density:
    - [a_p, a_n]
