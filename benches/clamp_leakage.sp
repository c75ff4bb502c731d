ku_clamp_gg DC leakage with PAD at 0, VPWR/2 and VPWR
Xdut pad vpwr vgnd ku_clamp_gg
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vpad pad 0 0

* The currents are tens of pA, so gmin and abstol lie well below them.
.option gmin=1e-15 abstol=1e-16
.dc vpad 0 {vdd} {vdd/2}

.control
run
set wr_singlescale
set wr_vecnames
wrdata clamp_leakage.dat v(pad) v(vpwr) i(vpad) i(vvpwr) i(vvgnd)
.endc
.end
