Comparison with sky130_fd_sc_hd__ebufn_8
========================================

This study compares our central driver ku_txoe_8 with the kit's tri-state buffer sky130_fd_sc_hd__ebufn_8 on the benches of the specification. Both cells are extracted by ``signoff extract`` and driven by the same decks, load and input slew. The figures are the area, the delay of each edge, the energy of each transition of A and the sleep leakage.

The two cells differ in more than size:

.. list-table:: The cells
   :header-rows: 1

   * - property
     - sky130_fd_sc_hd__ebufn_8
     - ku_txoe_8
   * - function
     - Z = A while TE_B is low
     - PAD = A while OE is high
   * - enable
     - TE_B, active low
     - OE, active high
   * - output pull-up
     - 8 pfet_01v8_hvt of 1 um, in series with 8 of 0.94 um gated by TE_B (3.88 um in series)
     - 8 pfet_01v8_hvt fingers of 1.6 um (12.8 um)
   * - output pull-down
     - 8 nfet_01v8 of 0.65 um, in series with 8 of 0.65 um gated by the inverted TE_B (2.6 um in series)
     - 8 nfet_01v8 fingers of 1 um (8 um)
   * - gates that A switches
     - one net on 13.2 um of output gate, after an inverter
     - pg (12.8 um) and ng (8 um), from a NAND and a NOR with OE
   * - outline
     - 9.66 um by 2.72 um, one row of the hd library
     - 9.46 um by 5.78 um, one slice
   * - extraction
     - capacitances only, as ``signoff extract`` gives every kit cell
     - c and rc

Both cells switch the output with hvt pfets and standard nfets at L = 0.15 um. The kit's cell keeps its enable in the output stack, so each of its output devices drives through a second one in series. Our driver gates the enable in the predriver and drives each output device from its own gate net.

Design of the comparison
------------------------

``make study-ebufn`` runs ``signoff extract signoff/ebufn.toml ku_txoe_8 sky130_fd_sc_hd__ebufn_8 --to build/study/ebufn`` and then ``.venv/bin/python -m kumo.ebufn``. The kit's cell is extracted from the kit's layout with capacitances only. signoff/ebufn.toml gives the c netlist of ku_txoe_8, since signoff/sizing.toml sets its trial cell and folder through [vars] but fixes ``parasitics = "rc"``. Our rc netlist is the characterised one in build/extracted (``make extract``). We compare c against c, and our rc netlist against the kit's c netlist too, because the kit has no rc netlist. The rc column therefore charges our driver with its wiring resistance and not the kit's.

Each figure comes from a deck of kumo/spec.py, which ``signoff run`` also uses for the [[spec]] rows:

- The delay deck ramps A up and then down in 0.4 ns (20 % to 80 %) with the enable asserted and 5 pF on PAD. It gives the delay of each edge from A at 50 % to PAD at 50 %, and the energy that VPWR delivers in each edge's window, less the leakage of the state that the window ends in (an operating point taken before the transient) and, on the rising edge, less the charge that the load took from VPWR, C VPWR (V_end - V_start). The deck runs at reltol 1e-4.
- The sleep deck holds the enable off, A at 0 or VPWR and PAD at 0 or VPWR, and gives the power that all sources deliver, over VPWR, in the worst of the four states.

The kit's ports map onto the deck's nets as A to A, TE_B to OE, VNB and VGND to VGND, VPB and VPWR to VPWR, and Z to PAD. The deck drives TE_B low to enable the kit's cell.

Each edge has a window of 3 ns plus five times a drive estimate times the load, the rule of section Sessions of Characterisation. The drive estimate is 20 kohm um over the width of the pull-up. For ku_txoe_8 this gives 42.06 ns. For the kit's cell we take the series width of its pull-up, 1/(1/8 + 1/7.52) = 3.88 um, which gives 132 ns. A first run with the output pfets' 8 um alone gave 65.5 ns. In that window the kit's PAD reached only 1.593 V of 1.6 V at ss_n40C_1v60. The bench then took the load's full C VPWR\ :sup:`2` off, and the rise energy came out at -0.511 pJ. The bench now takes off only the charge that the load took, and refuses an energy below zero.

The delay and the energy are taken at the three corners of the limits file and at ss and 1.6 V at 100 C (ss_100C_1v60, the ss header at ``.temp 100``), where our falling edge is slowest. The sleep leakage is taken at the three corners. Our area is the SIZE of build/lef/ku_txoe_8.lef, and the kit's is the SIZE of its MACRO in the kit's sky130_fd_sc_hd LEF. Every ratio is ours over the kit's.

Results
-------

The figures come from ``make study-ebufn`` at commit cdc318e. Its 50 ngspice runs took 27 s on 3 workers, and the whole target took 34 s with the library already built. The first table gives one row for each driver strength, its rc netlist over the kit's c netlist at the points of the specification's rows. The tables after it give every figure of each driver, ku_txoe_8 first.

.. list-table:: Each driver's rc netlist over sky130_fd_sc_hd__ebufn_8's c netlist (``make study-ebufn`` at commit cdc318e)
   :header-rows: 1

   * - driver
     - area
     - rise, ss_n40C_1v60
     - fall, ss_n40C_1v60
     - rise, ss_100C_1v60
     - fall, ss_100C_1v60
     - energy, rise + fall, tt_025C_1v80
     - sleep, ff_100C_1v95
   * - ku_txoe_4
     - 1.70
     - 0.585
     - 0.842
     - 0.620
     - 0.772
     - 0.912
     - 0.273
   * - ku_txoe_8
     - 2.08
     - 0.306
     - 0.523
     - 0.329
     - 0.451
     - 1.57
     - 0.470
   * - ku_txoe_16
     - 2.84
     - 0.168
     - 0.413
     - 0.188
     - 0.320
     - 2.91
     - 0.865

.. list-table:: ku_txoe_8 against sky130_fd_sc_hd__ebufn_8 (``make study-ebufn`` at commit cdc318e)
   :header-rows: 1

   * - figure
     - ebufn_8 (c)
     - ku_txoe_8 (c)
     - c / kit
     - ku_txoe_8 (rc)
     - rc / kit
   * - area (um2)
     - 26.28
     - 54.68
     - 2.08
     - 54.68
     - 2.08
   * - A to PAD, rising, tt_025C_1v80 (ns)
     - 9.985
     - 3.082
     - 0.309
     - 3.575
     - 0.358
   * - A to PAD, rising, ss_n40C_1v60 (ns)
     - 20.68
     - 5.535
     - 0.268
     - 6.333
     - 0.306
   * - A to PAD, rising, ff_100C_1v95 (ns)
     - 7.279
     - 2.766
     - 0.380
     - 3.114
     - 0.428
   * - A to PAD, rising, ss_100C_1v60 (ns)
     - 14.51
     - 4.201
     - 0.290
     - 4.777
     - 0.329
   * - A to PAD, falling, tt_025C_1v80 (ns)
     - 3.660
     - 1.655
     - 0.452
     - 1.869
     - 0.511
   * - A to PAD, falling, ss_n40C_1v60 (ns)
     - 4.796
     - 2.247
     - 0.469
     - 2.510
     - 0.523
   * - A to PAD, falling, ff_100C_1v95 (ns)
     - 3.111
     - 1.399
     - 0.450
     - 1.587
     - 0.510
   * - A to PAD, falling, ss_100C_1v60 (ns)
     - 5.924
     - 2.425
     - 0.409
     - 2.674
     - 0.451
   * - energy of A rising, tt_025C_1v80 (pJ)
     - 0.05518
     - 0.08784
     - 1.59
     - 0.08873
     - 1.61
   * - energy of A rising, ss_n40C_1v60 (pJ)
     - 0.04109
     - 0.06604
     - 1.61
     - 0.06647
     - 1.62
   * - energy of A rising, ff_100C_1v95 (pJ)
     - 0.07578
     - 0.1147
     - 1.51
     - 0.1145
     - 1.51
   * - energy of A rising, ss_100C_1v60 (pJ)
     - 0.04359
     - 0.07047
     - 1.62
     - 0.07078
     - 1.62
   * - energy of A falling, tt_025C_1v80 (pJ)
     - 0.07282
     - 0.1125
     - 1.54
     - 0.1123
     - 1.54
   * - energy of A falling, ss_n40C_1v60 (pJ)
     - 0.05238
     - 0.08217
     - 1.57
     - 0.08235
     - 1.57
   * - energy of A falling, ff_100C_1v95 (pJ)
     - 0.09952
     - 0.1499
     - 1.51
     - 0.1492
     - 1.50
   * - energy of A falling, ss_100C_1v60 (pJ)
     - 0.05671
     - 0.08791
     - 1.55
     - 0.08809
     - 1.55
   * - sleep leakage, tt_025C_1v80 (pA)
     - 13.75
     - 12.41
     - 0.902
     - 12.41
     - 0.902
   * - sleep leakage, ss_n40C_1v60 (pA)
     - 2.239
     - 2.281
     - 1.02
     - 2.280
     - 1.02
   * - sleep leakage, ff_100C_1v95 (pA)
     - 1626
     - 764.5
     - 0.470
     - 764.5
     - 0.470

Our driver takes 2.08 times the kit's area and is faster on both edges at every corner. On c against c it reaches PAD in 0.27 to 0.38 of the kit's time on the rising edge and in 0.41 to 0.47 on the falling edge. The pull-up widths explain most of it, 12.8 um against 3.88 um in series, and so do the pull-downs, 8 um against 2.6 um. The rising edge is the slow edge of both cells at every corner, and both are slowest at ss_n40C_1v60, where the hvt pull-up is weakest. Our rc netlist is 13 % to 16 % slower than our c netlist on the rising edge and 10 % to 13 % on the falling edge, so the rc column overstates our delay against the kit's by that much.

The sleep leakage is about equal at tt and ss. At ff_100C_1v95 ours is 0.47 of the kit's.

Our driver takes 1.50 to 1.62 times the kit's energy for each edge of A, at every corner, on c and on rc alike. A switches 20.8 um of output gate in our driver (pg and ng) against 13.2 um in the kit's, and our NAND and NOR add their own drains, while the kit's cell switches one gate net after an inverter.

The drive variants share ku_txoe_8's predriver and differ in the output stage alone (four and sixteen fingers of the same widths). Against the kit's cell, ku_txoe_4 takes 1.70 times the area, rises in 0.59 of its time at ss_n40C_1v60 and falls in 0.84, and leaks 0.27 of its current at ff_100C_1v95. ku_txoe_16 takes 2.84 times the area, rises in 0.17 and falls in 0.41 of its time, and leaks 0.87 of its current at ff_100C_1v95. Its energy for one rise and one fall of A is 2.91 times the kit's, because A switches 41.6 um of output gate. ku_txoe_4, with 10.4 um, takes 0.91 times the kit's energy.

.. list-table:: ku_txoe_4 against sky130_fd_sc_hd__ebufn_8 (``make study-ebufn`` at commit cdc318e)
   :header-rows: 1

   * - figure
     - ebufn_8 (c)
     - ku_txoe_4 (c)
     - c / kit
     - ku_txoe_4 (rc)
     - rc / kit
   * - area (um2)
     - 26.28
     - 44.74
     - 1.70
     - 44.74
     - 1.70
   * - A to PAD, rising, tt_025C_1v80 (ns)
     - 9.985
     - 5.864
     - 0.587
     - 6.749
     - 0.676
   * - A to PAD, rising, ss_n40C_1v60 (ns)
     - 20.68
     - 10.66
     - 0.516
     - 12.10
     - 0.585
   * - A to PAD, rising, ff_100C_1v95 (ns)
     - 7.279
     - 5.290
     - 0.727
     - 5.914
     - 0.813
   * - A to PAD, rising, ss_100C_1v60 (ns)
     - 14.51
     - 7.966
     - 0.549
     - 9.000
     - 0.620
   * - A to PAD, falling, tt_025C_1v80 (ns)
     - 3.660
     - 2.802
     - 0.766
     - 3.159
     - 0.863
   * - A to PAD, falling, ss_n40C_1v60 (ns)
     - 4.796
     - 3.603
     - 0.751
     - 4.039
     - 0.842
   * - A to PAD, falling, ff_100C_1v95 (ns)
     - 3.111
     - 2.427
     - 0.780
     - 2.728
     - 0.877
   * - A to PAD, falling, ss_100C_1v60 (ns)
     - 5.924
     - 4.165
     - 0.703
     - 4.575
     - 0.772
   * - energy of A rising, tt_025C_1v80 (pJ)
     - 0.05518
     - 0.04647
     - 0.842
     - 0.04661
     - 0.845
   * - energy of A rising, ss_n40C_1v60 (pJ)
     - 0.04109
     - 0.03517
     - 0.856
     - 0.03524
     - 0.858
   * - energy of A rising, ff_100C_1v95 (pJ)
     - 0.07578
     - 0.06484
     - 0.856
     - 0.06413
     - 0.846
   * - energy of A rising, ss_100C_1v60 (pJ)
     - 0.04359
     - 0.03743
     - 0.859
     - 0.03760
     - 0.862
   * - energy of A falling, tt_025C_1v80 (pJ)
     - 0.07282
     - 0.07012
     - 0.963
     - 0.07018
     - 0.964
   * - energy of A falling, ss_n40C_1v60 (pJ)
     - 0.05238
     - 0.05014
     - 0.957
     - 0.05019
     - 0.958
   * - energy of A falling, ff_100C_1v95 (pJ)
     - 0.09952
     - 0.09571
     - 0.962
     - 0.09319
     - 0.936
   * - energy of A falling, ss_100C_1v60 (pJ)
     - 0.05671
     - 0.05322
     - 0.938
     - 0.05333
     - 0.940
   * - sleep leakage, tt_025C_1v80 (pA)
     - 13.75
     - 7.017
     - 0.510
     - 6.974
     - 0.507
   * - sleep leakage, ss_n40C_1v60 (pA)
     - 2.239
     - 1.270
     - 0.567
     - 1.265
     - 0.565
   * - sleep leakage, ff_100C_1v95 (pA)
     - 1626
     - 443.9
     - 0.273
     - 443.8
     - 0.273

.. list-table:: ku_txoe_16 against sky130_fd_sc_hd__ebufn_8 (``make study-ebufn`` at commit cdc318e)
   :header-rows: 1

   * - figure
     - ebufn_8 (c)
     - ku_txoe_16 (c)
     - c / kit
     - ku_txoe_16 (rc)
     - rc / kit
   * - area (um2)
     - 26.28
     - 74.56
     - 2.84
     - 74.56
     - 2.84
   * - A to PAD, rising, tt_025C_1v80 (ns)
     - 9.985
     - 1.756
     - 0.176
     - 2.027
     - 0.203
   * - A to PAD, rising, ss_n40C_1v60 (ns)
     - 20.68
     - 3.045
     - 0.147
     - 3.482
     - 0.168
   * - A to PAD, rising, ff_100C_1v95 (ns)
     - 7.279
     - 1.562
     - 0.215
     - 1.756
     - 0.241
   * - A to PAD, rising, ss_100C_1v60 (ns)
     - 14.51
     - 2.416
     - 0.166
     - 2.730
     - 0.188
   * - A to PAD, falling, tt_025C_1v80 (ns)
     - 3.660
     - 1.211
     - 0.331
     - 1.344
     - 0.367
   * - A to PAD, falling, ss_n40C_1v60 (ns)
     - 4.796
     - 1.814
     - 0.378
     - 1.980
     - 0.413
   * - A to PAD, falling, ff_100C_1v95 (ns)
     - 3.111
     - 0.9879
     - 0.318
     - 1.105
     - 0.355
   * - A to PAD, falling, ss_100C_1v60 (ns)
     - 5.924
     - 1.738
     - 0.293
     - 1.893
     - 0.320
   * - energy of A rising, tt_025C_1v80 (pJ)
     - 0.05518
     - 0.1709
     - 3.10
     - 0.1727
     - 3.13
   * - energy of A rising, ss_n40C_1v60 (pJ)
     - 0.04109
     - 0.1279
     - 3.11
     - 0.1287
     - 3.13
   * - energy of A rising, ff_100C_1v95 (pJ)
     - 0.07578
     - 0.2172
     - 2.87
     - 0.2195
     - 2.90
   * - energy of A rising, ss_100C_1v60 (pJ)
     - 0.04359
     - 0.1388
     - 3.18
     - 0.1386
     - 3.18
   * - energy of A falling, tt_025C_1v80 (pJ)
     - 0.07282
     - 0.1993
     - 2.74
     - 0.2002
     - 2.75
   * - energy of A falling, ss_n40C_1v60 (pJ)
     - 0.05238
     - 0.1449
     - 2.77
     - 0.1452
     - 2.77
   * - energy of A falling, ff_100C_1v95 (pJ)
     - 0.09952
     - 0.2885
     - 2.90
     - 0.2863
     - 2.88
   * - energy of A falling, ss_100C_1v60 (pJ)
     - 0.05671
     - 0.1549
     - 2.73
     - 0.1555
     - 2.74
   * - sleep leakage, tt_025C_1v80 (pA)
     - 13.75
     - 23.20
     - 1.69
     - 23.21
     - 1.69
   * - sleep leakage, ss_n40C_1v60 (pA)
     - 2.239
     - 4.304
     - 1.92
     - 4.306
     - 1.92
   * - sleep leakage, ff_100C_1v95 (pA)
     - 1626
     - 1406
     - 0.865
     - 1406
     - 0.865

How the energy figures were corrected
-------------------------------------

The first run of this study, at commit b0c453d with the study's files uncommitted, found two faults in the energy of the delay deck, and the same two in the characterisation's decks, which share its method:

- The leakage was taken as the supply current at the last time point of each window, times the window. That point holds the last of the load's settling and the step-to-step ringing of the transient's trapezoidal integration, a few hundred nA, where the real leakage is below 1 nA. The term reached -38.9 fJ on the kit's falling edge at ss_n40C_1v60 and 38.8 fJ on our falling edge at tt_025C_1v80. The Liberty files of that commit show the same fault. fall_power of ku_txoe_8 from A at 0.05 ns in the ss_n40C_1v60 file runs 0.089, 0.021, 0.130 and -0.042 pJ at 5, 10, 15 and 20 pF.
- At the default reltol of 1e-3 the supply's charge and the load's differ by about 0.1 % of the load's, which is about a fifth of the internal energy at 5 pF. The rising energy at tt_025C_1v80 came out 0.0719 pJ where reltol 1e-4 gives 0.0886 pJ.

Both decks now take the leakage from an operating point in the state that each window ends in, take off the load's own charge, and run at reltol 1e-4. tests/test_char.py holds the rise_power and fall_power of ku_txoe_8 from 5 pF up within 10 % of each other at every slew and corner, and tests/test_spec_benches.py holds the bench's energy of each edge to the Liberty entry at the same point within 2 % (0.08863 pJ and 0.1121 pJ against 0.08863 pJ and 0.1121 pJ at tt_025C_1v80, at commit 6a320aa).

Hand calculation of the energy
------------------------------

Over one rise and one fall of A, VPWR charges each node that switches once through its whole swing, so the energy that the cell's own capacitance takes is

    E = VPWR\ :sup:`2` (C\ :sub:`PAD` + C\ :sub:`pg` + C\ :sub:`ng` + C\ :sub:`py`).

While OE is high, nx stays at VGND and oeb at 0, so they do not switch. ``kumo.ebufn.node_capacitances_fF`` sums the capacitance of pg, ng and py from build/extracted/ku_txoe_8.spice, and PAD's is taken from the committed Liberty file:

- PAD, 12.4 fF. This is the capacitance of pin PAD in lib/kumo__tt_025C_1v80.lib, the charge over the swing with the driver off.
- pg, 22.5 fF. The extracted capacitors give 3.58 fF. The gates of the eight output pfets give C\ :sub:`ox` W L = 15.67 fF with toxe = 4.23 nm, and their overlap on both sides 1.52 fF with cgso = cgdo = 0.0593 fF/um. The drains of the NAND on pg add 0.36 fF of overlap and 1.38 fF of junction at zero bias.
- ng, 18.1 fF. This is 2.76 fF of capacitors, 9.99 fF of gate with toxe = 4.148 nm, 3.92 fF of gate overlap with 0.2449 fF/um, and 0.41 fF of overlap and 1.00 fF of junction from the NOR's drains.
- py, 1.24 fF, the NOR's node between its two pfets, counted over the whole swing.

The constants are those of the kit's tt model cards for nfet_01v8 and pfet_01v8_hvt. The junctions use cjs = 1.35 and 0.746 fF/um\ :sup:`2` and cjsws = 0.0367 and 0.0928 fF/um.

The sum is 54.3 fF, so the hand figure at tt_025C_1v80 is 0.1759 pJ (``make study-ebufn`` at commit cdc318e). The delay bench on the rc netlist gives 0.08873 pJ + 0.1123 pJ = 0.2011 pJ, 1.143 times the hand figure. The hand figure leaves out two parts, which account for 0.018 pJ of the 0.025 pJ between them:

- The short circuit, 0.0029 pJ on the rising edge and 0.0034 pJ on the falling edge, 3.1 % of the bench. It was measured in the same deck by integrating the current through each transistor that turns off in the edge (a pfet whose gate rises, an nfet whose gate falls). Such a transistor conducts only while the other side already pulls its node, so all its charge flows from VPWR to VGND.
- The second charge of the capacitance between PAD and the gate nets, which swing against each other. Each cycle takes 3 C VPWR\ :sup:`2` of it, where the sum counts 2. This is 1.35 fF to pg and 2.48 fF to ng (capacitors and gate overlap), 0.012 pJ.

It also counts some charge that the cell does not take, in the output pfets' channel below threshold and in the capacitance between pg and ng, which swing together.

tests/test_ebufn.py runs the delay bench at tt_025C_1v80 on build/extracted/ku_txoe_8.spice and holds the sum of both edges within 25 % of the hand figure. The parts that the hand figure leaves out stay inside this band, and a figure that is doubled (2.29 times the hand figure) or halved (0.57) falls outside. A swap of the two edges leaves the sum unchanged. The test therefore also holds each edge between zero and the band's upper end, 0.220 pJ. This catches the load's CV\ :sup:`2` taken off the falling edge instead of the rising one, which moves each edge by 16.2 pJ. A run of the test on a copy of the deck changed that way failed at 16.27 pJ, before the energy was corrected. An exchange of the two labels alone cannot be seen by energy, because the split between the edges depends on whether each gate's charge returns to VPWR or to VGND, which no node capacitance tells. The same file holds the short circuit under 10 % of the bench's energy.

Not run
-------

- The kit's cell on an rc netlist, which ``signoff extract`` does not give.
- Enable and disable timing from OE and TE_B, and any slew or load other than 0.4 ns and 5 pF. The kit's own Liberty tables for this cell end at 0.381 pF, so they hold no figure at the pad load.
- Sleep leakage at ss_100C_1v60.
- The hand figure of the energy for ku_txoe_4 and ku_txoe_16, which is made for ku_txoe_8 only.
- ``make study-ebufn`` is outside CI, and ``signoff run`` does not repeat it.
