cell: cascode_bad
primitive: cascode_pair
units: 4
