* A clamp whose nfet names a model that the kit does not have, so ngspice stops.
.subckt ku_clamp_gg PAD VPWR VGND
X0 PAD VGND VGND VGND sky130_fd_pr__nfet_nokit w=1 l=0.6
.ends
