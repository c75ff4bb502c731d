* Tie cell, HI = 1 and LO = 0
* The nfet pulls LO down with its gate on HI, and the pfet pulls HI up with its gate on LO, so no
* gate is tied to a rail and each output is driven through a channel.
.SUBCKT ${cell} HI LO VPWR VGND
XMN LO HI VGND VGND sky130_fd_pr__${nfet_kind} w=${nfet_w} l=${nfet_l} m=${nfet_nf}
XMP HI LO VPWR VPWR sky130_fd_pr__${pfet_kind} w=${pfet_w} l=${pfet_l} m=${pfet_nf}
.ENDS ${cell}
