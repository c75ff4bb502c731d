[inv_nf0]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 0, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 0, l = 0.15 }

[inv_nw0415]
family = "inv"
nfet = { kind = "nfet_01v8", w = 0.415, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.15 }

[inv_nw0420]
family = "inv"
nfet = { kind = "nfet_01v8", w = 0.42, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.15 }

[inv_l0145]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 1, l = 0.145 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.145 }

[inv_nokit]
family = "inv"
nfet = { kind = "nokit_nfet", w = 1.0, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.15 }

[inv_nw1060]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.06, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.15 }

[inv_nw1065]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.065, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.15 }

[inv_pw1700]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.7, nf = 1, l = 0.15 }

[inv_pw1705]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.705, nf = 1, l = 0.15 }

[tap_steps1]
family = "tap"
steps = 1

[tap_steps3]
family = "tap"
steps = 3

[fill_steps3]
family = "fill"
steps = 3

[fill_steps4]
family = "fill"
steps = 4
