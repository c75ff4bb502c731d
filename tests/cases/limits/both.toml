[[spec]]
name = "rxen1_vil"
figure = "rxen1_vtc.vil_frac"
min = 0.35
max = 0.65
cell = "ku_rxen_1"
