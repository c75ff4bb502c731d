[inv_l0152]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 1, l = 0.152 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.152 }
