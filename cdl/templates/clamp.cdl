* Secondary clamp: a grounded-gate nfet and a pfet with gate, source and body on VPWR, both off in operation
.SUBCKT ${cell} PAD VPWR VGND
XMN PAD VGND VGND VGND sky130_fd_pr__${nfet_kind} w=${nfet_w} l=${nfet_l} m=${nfet_nf}
XMP PAD VPWR VPWR VPWR sky130_fd_pr__${pfet_kind} w=${pfet_w} l=${pfet_l} m=${pfet_nf}
.ENDS ${cell}
