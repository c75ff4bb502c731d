ku_txoe_8 energy that VPWR delivers when OE rises and falls with A high, into 5 pF from PAD at 0
Xdut a oe pad vpwr vgnd ku_txoe_8
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Va a 0 {vdd}
* 0.4 ns from 20 % to 80 % is a ramp of 0.667 ns; OE is high from 1.167 ns to 50 ns
Voe oe 0 pulse(0 {vdd} 0.5n 0.6667n 0.6667n 48.833n 1)
Cload pad 0 5p
.ic v(pad)=0

.control
tran 10p 60n 0 10p
let vpwr_v = v(vpwr)[0]
meas tran q_on integ i(vvpwr) from=0.5n to=50n
meas tran q_off integ i(vvpwr) from=50n to=60n
meas tran pad_on find v(pad) at=0.5n
meas tran pad_off find v(pad) at=50n
let enable_fJ = (-vpwr_v * q_on - 5p * vpwr_v * (pad_off - pad_on)) * 1e15
let disable_fJ = -vpwr_v * q_off * 1e15
print enable_fJ disable_fJ pad_on pad_off
.endc
.end
