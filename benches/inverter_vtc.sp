Inverter VTC: the tutorial's reference inverter against the extracted inv_1000_1600_4
* The reference is the tutorial's not.sch with W_N = 1, W_P = 2 and L = 0.15, with its diffusion areas
* and perimeters for nf = 1.
.subckt ref_inverter y a vcc vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1
XM2 y a vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends

Vvcc vcc 0 {vdd}
Vvss vss 0 0
Vin in_ref 0 0
Ein4 in_inv4 0 in_ref 0 1
xref out_ref in_ref vcc vss ref_inverter
xinv4 in_inv4 out_inv4 vcc vss inv_1000_1600_4

.control
op
let supply = v(vcc)
set supply = "$&supply"
dc Vin 0 $supply 1m
let half = $supply / 2
let slope_ref = deriv(v(out_ref))
let slope_inv4 = deriv(v(out_inv4))
meas dc vsw_ref find v(in_ref) when v(out_ref)=half
meas dc vil_ref find v(in_ref) when slope_ref=-1 cross=1
meas dc vih_ref find v(in_ref) when slope_ref=-1 cross=2
meas dc voh_ref find v(out_ref) when slope_ref=-1 cross=1
meas dc vol_ref find v(out_ref) when slope_ref=-1 cross=2
meas dc vsw_inv4 find v(in_ref) when v(out_inv4)=half
meas dc vil_inv4 find v(in_ref) when slope_inv4=-1 cross=1
meas dc vih_inv4 find v(in_ref) when slope_inv4=-1 cross=2
meas dc voh_inv4 find v(out_inv4) when slope_inv4=-1 cross=1
meas dc vol_inv4 find v(out_inv4) when slope_inv4=-1 cross=2
.endc
.end
