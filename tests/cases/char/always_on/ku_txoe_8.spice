* A driver that ignores OE: PAD follows A through 100 ohm whatever OE is, so no disable arc ends.
.subckt ku_txoe_8 A OE PAD VPWR VGND
e_drive drive VGND A VGND 1
r_drive drive PAD 100
r_oe OE VGND 1e9
r_rail VPWR VGND 1e9
.ends
