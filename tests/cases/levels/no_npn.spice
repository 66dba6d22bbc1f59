* a cell with no npn13G2
.subckt nothing a b
XR1 a b b rppd w=1u l=1u
.ends nothing
