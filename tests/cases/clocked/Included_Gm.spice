* Transconductor for included.spice.
.subckt gm c b_p b_n sub
XQc c b_p ea sub npn13G2 Nx=1 le=0.9u we=0.07u
XQd c b_n eb sub npn13G2 Nx=1 le=0.9u we=0.07u
.ends gm
