* A receiver whose output nfet names a model that the kit does not have, so ngspice stops.
.subckt ku_rxen_1 PAD EN Y VPWR VGND
X0 Y PAD VGND VGND sky130_fd_pr__nfet_nokit w=0.65 l=0.15
X1 Y PAD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.7 l=0.15
.ends
