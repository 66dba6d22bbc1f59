cell: routes
checks:
  routes:
    - [x1/a_p, x1/a_n]
