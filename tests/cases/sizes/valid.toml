[tap]
family = "tap"
steps = 2

[inv]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 4, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 4, l = 0.15 }
