[ku_inv_4]
family = "inverter"
nfet = { kind = "nfet_01v8", w = 0.65, nf = 2, l = 0.2 }
pfet = { kind = "pfet_01v8_hvt", w = 1.6, nf = 5, l = 0.15 }
