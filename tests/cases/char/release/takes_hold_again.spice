* A driver that lets go while OE passes VPWR/2 and takes hold again as OE reaches 0.
.subckt ku_txoe_8 A OE PAD VPWR VGND
b_drive PAD VGND i = (v(PAD, VGND) - v(A, VGND)) / 100 * abs(2 * v(OE, VGND) / v(VPWR, VGND) - 1)
r_oe OE VGND 1e9
r_rail VPWR VGND 1e9
.ends
