[inv]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 2.5, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 2.5, l = 0.15 }
