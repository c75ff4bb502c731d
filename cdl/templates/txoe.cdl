* Tri-state pad driver, PAD = OE ? A : Z
* OE drives an inverter that makes OEB. A NAND of A and OE drives the output pfet's gate PG,
* and a NOR of A and OEB drives the output nfet's gate NG, so with OE low both are off.
.SUBCKT ${cell} A OE PAD VPWR VGND
XMINVN OEB OE VGND VGND sky130_fd_pr__${inv_n_kind} w=${inv_n_w} l=${inv_n_l} m=${inv_n_nf}
XMINVP OEB OE VPWR VPWR sky130_fd_pr__${inv_p_kind} w=${inv_p_w} l=${inv_p_l} m=${inv_p_nf}
XMNANDN0 NX OE VGND VGND sky130_fd_pr__${nand_n_kind} w=${nand_n_w} l=${nand_n_l} m=${nand_n_nf}
XMNANDN1 PG A NX VGND sky130_fd_pr__${nand_n_kind} w=${nand_n_w} l=${nand_n_l} m=${nand_n_nf}
XMNANDP0 PG OE VPWR VPWR sky130_fd_pr__${nand_p_kind} w=${nand_p_w} l=${nand_p_l} m=${nand_p_nf}
XMNANDP1 PG A VPWR VPWR sky130_fd_pr__${nand_p_kind} w=${nand_p_w} l=${nand_p_l} m=${nand_p_nf}
XMNORN0 NG A VGND VGND sky130_fd_pr__${nor_n_kind} w=${nor_n_w} l=${nor_n_l} m=${nor_n_nf}
XMNORN1 NG OEB VGND VGND sky130_fd_pr__${nor_n_kind} w=${nor_n_w} l=${nor_n_l} m=${nor_n_nf}
XMNORP0 PY A VPWR VPWR sky130_fd_pr__${nor_p_kind} w=${nor_p_w} l=${nor_p_l} m=${nor_p_nf}
XMNORP1 NG OEB PY VPWR sky130_fd_pr__${nor_p_kind} w=${nor_p_w} l=${nor_p_l} m=${nor_p_nf}
XMOUTN PAD NG VGND VGND sky130_fd_pr__${out_n_kind} w=${out_n_w} l=${out_n_l} m=${out_n_nf}
XMOUTP PAD PG VPWR VPWR sky130_fd_pr__${out_p_kind} w=${out_p_w} l=${out_p_l} m=${out_p_nf}
.ENDS ${cell}
