cell: block
checks:
  budget:
    rails: [vcc, vee]
    lines:
      x: {total: [x_p, x_n], max_ff: 20}
      x_pair: {coupling: [[x_p, x_n]], max_ff: 5}
      out: {total: [out_p, out_n], max_ff: 10}
      dummy_to_x: {between: [[quad/d_p, quad/d_n], [x_p, x_n, out_p, out_n]], max_ff: 2}
      emitter: {emitter: [[e_p, e_n]], max_ff: 8}
