cell: load_renamed
primitive: load_array
about: the core's load with its nets named as in the core
resistor: {kind: rppd, w: 3.6, l: 2.85, parallel: 5}
current_ma: 10
nets: {a: vcc, b: out_p, sub: vee}
