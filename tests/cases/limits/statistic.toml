[[spec]]
name = "txoe8_delay"
figure = "txoe8_delay.delay_ns"
max = 6.45
unit = "ns"
cell = "ku_txoe_8"
samples = 30
statistic = "mean"
