* A driver whose PAD is joined to nothing inside, so no arc from A reaches it.
.subckt ku_txoe_8 A OE PAD VPWR VGND
r_a A VGND 1e9
r_oe OE VGND 1e9
r_pad PAD VGND 1e9
.ends
