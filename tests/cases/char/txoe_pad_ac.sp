ku_txoe_8 PAD capacitance with the driver off and A at a_level, from a small signal at 1 MHz with PAD at VPWR/2
Xdut a oe pad vpwr vgnd ku_txoe_8
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Va a 0 {a_level}
Voe oe 0 0
Vpad pad 0 dc {vdd/2} ac 1

.control
ac lin 1 1meg 1meg
let pad_capacitance_ac_fF = -1e15 * imag(i(vpad)) / (2 * pi * frequency)
print pad_capacitance_ac_fF
.endc
.end
