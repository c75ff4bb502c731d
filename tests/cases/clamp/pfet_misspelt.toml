[ku_clamp_gg]
family = "clamp"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 4, l = 0.5 }
ptef = { kind = "pfet_01v8_hvt", w = 1.0, nf = 4, l = 0.5 }
