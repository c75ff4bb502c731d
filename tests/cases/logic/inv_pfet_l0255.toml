[ku_inv_4]
family = "inverter"
nfet = { kind = "nfet_01v8", w = 0.65, nf = 4, l = 0.15 }
pfet = { kind = "pfet_01v8_hvt", w = 1.6, nf = 4, l = 0.255 }
