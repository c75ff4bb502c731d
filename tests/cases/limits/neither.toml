[[spec]]
name = "txoe8_delay"
figure = "txoe8_delay.delay_ns"
unit = "ns"
cell = "ku_txoe_8"
