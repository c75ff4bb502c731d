Off current of a bare nfet_01v8 with its drain at VPWR
* An expression on a kit device reads the model's own w, l and nf before the deck's,
* so the size parameters take other names.
Xoff drain 0 0 0 sky130_fd_pr__nfet_01v8 w={finger_w} l={finger_l} m={fingers}
Vdrain drain 0 {vdd}

.option gmin=1e-15 abstol=1e-16
.control
op
let nfet_off_pA = -1e12 * i(vdrain)
print nfet_off_pA
.endc
.end
