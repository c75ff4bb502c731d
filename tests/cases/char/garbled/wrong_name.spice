* ku_txoe_8, extracted by Magic
.subckt ku_txoe_4 A OE PAD VPWR VGND
R0 A OE 1
.ends
