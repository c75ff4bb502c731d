ku_clamp_gg PAD capacitance on a 10 ns ramp from 0 to VPWR
Xdut pad vpwr vgnd ku_clamp_gg
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vpad pad 0 pwl(0 0 10n {vdd})

.tran 10p 11n 0 10p

* i(vpad) flows into the source, so charge delivered into PAD integrates negative.
.meas tran charge integ i(vpad) from=0 to=10n
.meas tran low find v(pad) at=0
.meas tran high find v(pad) at=10n
.meas tran pad_capacitance_fF param='-1e15*charge/(high-low)'
.end
