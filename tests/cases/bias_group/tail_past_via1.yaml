cell: bias_group
primitive: bias_group
reference: {w: 2.0, l: 40.55}
tail: {w: 1.0, l: 1.73}
cascode_top: {w: 2.0, l: 2.425}
cascode_bottom: {w: 2.0, l: 31.775}
current_ma: {reference: 0.81, divider: 1.2}
nets: {vcc: vcc, vbt: vbt, vcas: vcas, vee: vee}
checks:
  rings:
    - {kind: bias, devices: [Qref]}
