[ku_rxen_1]
family = "rxen"
pad_n = { kind = "nfet_01v8", w = 0.84, nf = 1, l = 0.15 }
pad_p = { kind = "pfet_01v8_hvt", w = 1.7, nf = 1, l = 0.15 }
en_n = { kind = "nfet_01v8", w = 0.84, nf = 1, l = 0.15 }
en_p = { kind = "pfet_01v8_hvt", w = 0.65, nf = 1, l = 0.15 }
out_n = { kind = "nfet_01v8", w = 0.65, nf = 1, l = 0.15 }
out_p = { kind = "pfet_01v8_hvt", w = 1.7, nf = 1, l = 0.25 }
