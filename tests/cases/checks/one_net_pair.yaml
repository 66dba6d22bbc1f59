cell: routes
checks:
  routes:
    - [a_p]
