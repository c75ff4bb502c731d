* ku_clamp_gg with the pfet's gate tied to PAD, so the pfet conducts while PAD is low
.SUBCKT ku_clamp_gg PAD VPWR VGND
XMN PAD VGND VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.6 m=4
XMP PAD PAD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.6 m=4
.ENDS ku_clamp_gg
