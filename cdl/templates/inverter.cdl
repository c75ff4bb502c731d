* Inverter of the enable paths, Y = !A
.SUBCKT ${cell} A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__${nfet_kind} w=${nfet_w} l=${nfet_l} m=${nfet_nf}
XMP Y A VPWR VPWR sky130_fd_pr__${pfet_kind} w=${pfet_w} l=${pfet_l} m=${pfet_nf}
.ENDS ${cell}
