[ku_tiehl]
family = "tie"
nfet = { kind = "nfet_01v8", w = 1.06, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8_hvt", w = 1.7, nf = 1, l = 0.15 }
