# Test case of tests/test_datasheet.py: two library cells of sizes.toml and a study inverter, which gets no datasheet.

[ku_tap]
family = "tap"
steps = 2

[inv_1000_1600_1]
family = "inv"
nfet = { kind = "nfet_01v8", w = 1.0, nf = 1, l = 0.15 }
pfet = { kind = "pfet_01v8", w = 1.6, nf = 1, l = 0.15 }

[ku_txoe_8]
family = "txoe"
inv_n = { kind = "nfet_01v8", w = 0.65, nf = 1, l = 0.15 }
inv_p = { kind = "pfet_01v8_hvt", w = 1.0, nf = 1, l = 0.15 }
nand_n = { kind = "nfet_01v8", w = 1.0, nf = 1, l = 0.15 }
nand_p = { kind = "pfet_01v8_hvt", w = 1.0, nf = 1, l = 0.15 }
nor_n = { kind = "nfet_01v8", w = 0.65, nf = 1, l = 0.15 }
nor_p = { kind = "pfet_01v8_hvt", w = 1.6, nf = 1, l = 0.15 }
out_n = { kind = "nfet_01v8", w = 1.0, nf = 8, l = 0.15 }
out_p = { kind = "pfet_01v8_hvt", w = 1.6, nf = 8, l = 0.15 }
