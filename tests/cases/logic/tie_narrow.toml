[ku_tiehl]
family = "tie"
nfet = { kind = "nfet_01v8", w = 0.42, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8_hvt", w = 0.42, nf = 1, l = 0.15 }
