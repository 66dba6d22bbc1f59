cell: pair
checks:
  rings: []
