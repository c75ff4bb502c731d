[ku_tiehl]
family = "tie"
nfet = { kind = "nfet_01v8", w = 0.65, nf = 1, l = 0.18 }
pfet = { kind = "pfet_01v8_hvt", w = 1.0, nf = 1, l = 0.15 }
