cell: routes
checks:
  routes:
    - [a_p, a_n]
