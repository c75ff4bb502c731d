ku_clamp_gg leakage with PAD floating, read from the ground side
Xdut pad vpwr vgnd ku_clamp_gg
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vsupply supply 0 {vdd}
Rsupply supply 0 1meg

.option gmin=1e-15
.control
op
let clamp_ground_leakage_nW = 1e9 * v(supply) * i(vvgnd)
print clamp_ground_leakage_nW
.endc
.end
