cell: routes
primitive: degenerated_pair
