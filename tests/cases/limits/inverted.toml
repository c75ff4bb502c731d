[[spec]]
name = "rxen1_vil"
figure = "rxen1_vtc.vil_frac"
min = 0.65
max = 0.35
cell = "ku_rxen_1"
