Inverter transient: the tutorial's reference inverter against the extracted inv_1000_1600_4
* The reference is the tutorial's not.sch with W_N = 1, W_P = 2 and L = 0.15, with its diffusion areas
* and perimeters for nf = 1. Both outputs are unloaded, as in the tutorial.
.subckt ref_inverter y a vcc vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 y a vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends

Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vin_ref in_ref 0 PULSE(0 1.8 0 1ns 1ns 4ns 10ns)
Vin_inv4 in_inv4 0 PULSE(0 1.8 0 1ns 1ns 4ns 10ns)
xref out_ref in_ref vcc vss ref_inverter
xinv4 in_inv4 out_inv4 vcc vss inv_1000_1600_4

.control
tran 0.01n 20n
let low = 0.1 * 1.8
let half = 0.5 * 1.8
let high = 0.9 * 1.8
meas tran rise_ref_seconds trig v(out_ref) val=low rise=2 targ v(out_ref) val=high rise=2
meas tran fall_ref_seconds trig v(out_ref) val=high fall=2 targ v(out_ref) val=low fall=2
meas tran delay_ref_seconds trig v(in_ref) val=half rise=1 targ v(out_ref) val=half fall=1
meas tran rise_inv4_seconds trig v(out_inv4) val=low rise=2 targ v(out_inv4) val=high rise=2
meas tran fall_inv4_seconds trig v(out_inv4) val=high fall=2 targ v(out_inv4) val=low fall=2
meas tran delay_inv4_seconds trig v(in_inv4) val=half rise=1 targ v(out_inv4) val=half fall=1
let t_rise_ref = rise_ref_seconds * 1e9
let t_fall_ref = fall_ref_seconds * 1e9
let t_delay_ref = delay_ref_seconds * 1e9
let t_rise_inv4 = rise_inv4_seconds * 1e9
let t_fall_inv4 = fall_inv4_seconds * 1e9
let t_delay_inv4 = delay_inv4_seconds * 1e9
print t_rise_ref t_fall_ref t_delay_ref t_rise_inv4 t_fall_inv4 t_delay_inv4
.endc
.end
