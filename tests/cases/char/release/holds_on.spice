* A driver whose conductance falls with OE to 10.5 % of its on value, just above the release share of 10 %.
.subckt ku_txoe_8 A OE PAD VPWR VGND
b_drive PAD VGND i = (v(PAD, VGND) - v(A, VGND)) / 100 * (0.105 + 0.895 * v(OE, VGND) / v(VPWR, VGND))
r_oe OE VGND 1e9
r_rail VPWR VGND 1e9
.ends
