* Tap slice: p-tap to VGND and n-tap to VPWR, no devices
.SUBCKT ${cell} VPWR VGND
.ENDS ${cell}
