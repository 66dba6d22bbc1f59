cell: pair
checks:
  routes: ""
