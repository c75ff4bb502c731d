* ku_txoe_8, extracted by Magic
.subckt ku_txoe_8 A OE
