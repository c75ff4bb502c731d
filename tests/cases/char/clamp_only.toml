# Sizes of the clamp alone, so that a characterisation run has one small session for each corner.
[ku_clamp_gg]
family = "clamp"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 4, l = 0.6 }
pfet = { kind = "pfet_01v8_hvt", w = 1.6, nf = 4, l = 0.6 }
