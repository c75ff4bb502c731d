* Receiver with enable, Y = PAD & EN
* A NAND of PAD and EN drives X, and an inverter drives Y from X. With EN low the EN-gated
* series nfet is off, so a pad at mid-rail draws no crowbar current, and Y is low.
.SUBCKT ${cell} PAD EN Y VPWR VGND
XMENN M EN VGND VGND sky130_fd_pr__${en_n_kind} w=${en_n_w} l=${en_n_l} m=${en_n_nf}
XMPADN X PAD M VGND sky130_fd_pr__${pad_n_kind} w=${pad_n_w} l=${pad_n_l} m=${pad_n_nf}
XMPADP X PAD VPWR VPWR sky130_fd_pr__${pad_p_kind} w=${pad_p_w} l=${pad_p_l} m=${pad_p_nf}
XMENP X EN VPWR VPWR sky130_fd_pr__${en_p_kind} w=${en_p_w} l=${en_p_l} m=${en_p_nf}
XMOUTN Y X VGND VGND sky130_fd_pr__${out_n_kind} w=${out_n_w} l=${out_n_l} m=${out_n_nf}
XMOUTP Y X VPWR VPWR sky130_fd_pr__${out_p_kind} w=${out_p_w} l=${out_p_l} m=${out_p_nf}
.ENDS ${cell}
