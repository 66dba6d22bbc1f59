cell: ring_bad
primitive: substrate_ring
group: bias
