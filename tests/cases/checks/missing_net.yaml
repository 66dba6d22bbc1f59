cell: routes
checks:
  routes:
    - [a_p, x_n]
