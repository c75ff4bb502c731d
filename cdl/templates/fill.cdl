* Fill slice: the template's bands and straps, no devices
.SUBCKT ${cell} VPWR VGND
.ENDS ${cell}
