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
     - 9 pfet_01v8_hvt fingers of 1.675 um at L = 0.18 um (15.075 um)
   * - output pull-down
     - 8 nfet_01v8 of 0.65 um, in series with 8 of 0.65 um gated by the inverted TE_B (2.6 um in series)
     - 8 nfet_01v8 fingers of 1.025 um at L = 0.18 um (8.2 um)
   * - gates that A switches
     - one net on 13.2 um of output gate, after an inverter
     - pg (15.075 um) and ng (8.2 um), from a NAND of A and OE (nfets of two 1 um fingers at L = 0.18 um) and a NOR of A and OEB (pfets of two 1.6 um fingers at L = 0.18 um)
   * - outline
     - 9.66 um by 2.72 um, one row of the hd library
     - 12.04 um by 5.78 um, one slice
   * - extraction
     - capacitances only, as ``signoff extract`` gives every kit cell
     - c and rc

Both cells switch the output with hvt pfets and standard nfets, the kit's at L = 0.15 um and ours at L = 0.18 um. The kit's cell keeps its enable in the output stack, so each of its output devices drives through a second one in series. Our driver gates the enable in the predriver and drives each output device from its own gate net.

Design of the comparison
------------------------

``make study-ebufn`` runs ``signoff extract signoff/ebufn.toml ku_txoe_8 ku_txoe_4 ku_txoe_16 sky130_fd_sc_hd__ebufn_8 --to build/study/ebufn --out build/signoff/ebufn`` and then ``.venv/bin/python -m kumo.ebufn --work build/study/ebufn/run``. The kit's cell is extracted from the kit's layout with capacitances only. signoff/ebufn.toml gives the c netlists of our three drivers, since signoff/sizing.toml sets its trial cell and folder through [vars] but fixes ``parasitics = "rc"``. Our rc netlists are the characterised ones in build/extracted (``make extract``). We compare c against c, and our rc netlist against the kit's c netlist too, because the kit has no rc netlist. The rc column therefore charges our driver with its wiring resistance and not the kit's.

Each figure comes from a deck of kumo/spec.py, which ``signoff run`` also uses for the [[spec]] rows:

- The delay deck ramps A up and then down in 0.4 ns (20 % to 80 %) with the enable asserted and 5 pF on PAD. It gives the delay of each edge from A at 50 % to PAD at 50 %, and the energy that VPWR delivers in each edge's window, less the leakage of the state that the window ends in (an operating point taken before the transient) and, on the rising edge, less the charge that the load took from VPWR, C VPWR (V_end - V_start). The deck runs at reltol 1e-4.
- The sleep deck holds the enable off, A at 0 or VPWR and PAD at 0 or VPWR, and gives the power that all sources deliver, over VPWR, in the worst of the four states.

The kit's ports map onto the deck's nets as A to A, TE_B to OE, VNB and VGND to VGND, VPB and VPWR to VPWR, and Z to PAD. The deck drives TE_B low to enable the kit's cell.

Each edge has a window of 3 ns plus five times a drive estimate times the load, the rule of section Sessions of Characterisation. The drive estimate is 20 kohm um over the width of the pull-up. For ku_txoe_8 this gives 36.17 ns. For the kit's cell we take the series width of its pull-up, 1/(1/8 + 1/7.52) = 3.88 um, which gives 132 ns. A first run with the output pfets' 8 um alone gave 65.5 ns. In that window the kit's PAD reached only 1.593 V of 1.6 V at ss_n40C_1v60. The bench then took the load's full C VPWR\ :sup:`2` off, and the rise energy came out at -0.511 pJ. The bench now takes off only the charge that the load took, and refuses an energy below zero.

The delay and the energy are taken at the three corners of the limits file and at ss and 1.6 V at 100 C (ss_100C_1v60, the ss header at ``.temp 100``), where our falling edge is slowest. The sleep leakage is taken at the three corners. Our area is the SIZE of build/lef/ku_txoe_8.lef, and the kit's is the SIZE of its MACRO in the kit's sky130_fd_sc_hd LEF. Every ratio is ours over the kit's.

Results
-------

The figures come from ``make study-ebufn`` at commit 8bf5753, whose sizes.toml, cdl/ and lef/ hold the cells of the second sizing loop (doc/sizing.rst, section Results). Its 50 ngspice runs took 28 s on 3 workers, and the whole target took 34 s with the extracted netlists and LEF already built. The command reported uncommitted changes. They were in doc/sizing.rst and doc/liberty-loads.txt alone, so the cells measured are the committed ones. The first table gives one row for each driver strength, its rc netlist over the kit's c netlist at the points of the specification's rows. The tables after it give every figure of each driver, ku_txoe_8 first.

.. list-table:: Each driver's rc netlist over sky130_fd_sc_hd__ebufn_8's c netlist (``make study-ebufn`` at commit 8bf5753)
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
     - 2.08
     - 0.535
     - 0.960
     - 0.563
     - 0.892
     - 1.25
     - 0.0313
   * - ku_txoe_8
     - 2.65
     - 0.304
     - 0.524
     - 0.327
     - 0.470
     - 2.00
     - 0.0629
   * - ku_txoe_16
     - 3.59
     - 0.166
     - 0.379
     - 0.192
     - 0.310
     - 4.11
     - 0.109

.. list-table:: ku_txoe_8 against sky130_fd_sc_hd__ebufn_8 (``make study-ebufn`` at commit 8bf5753)
   :header-rows: 1

   * - figure
     - ebufn_8 (c)
     - ku_txoe_8 (c)
     - c / kit
     - ku_txoe_8 (rc)
     - rc / kit
   * - area (um2)
     - 26.28
     - 69.59
     - 2.65
     - 69.59
     - 2.65
   * - A to PAD, rising, tt_025C_1v80 (ns)
     - 9.985
     - 2.885
     - 0.289
     - 3.321
     - 0.333
   * - A to PAD, rising, ss_n40C_1v60 (ns)
     - 20.68
     - 5.602
     - 0.271
     - 6.280
     - 0.304
   * - A to PAD, rising, ff_100C_1v95 (ns)
     - 7.279
     - 2.038
     - 0.280
     - 2.378
     - 0.327
   * - A to PAD, rising, ss_100C_1v60 (ns)
     - 14.51
     - 4.259
     - 0.294
     - 4.745
     - 0.327
   * - A to PAD, falling, tt_025C_1v80 (ns)
     - 3.660
     - 1.735
     - 0.474
     - 1.947
     - 0.532
   * - A to PAD, falling, ss_n40C_1v60 (ns)
     - 4.796
     - 2.253
     - 0.470
     - 2.514
     - 0.524
   * - A to PAD, falling, ff_100C_1v95 (ns)
     - 3.111
     - 1.530
     - 0.492
     - 1.716
     - 0.552
   * - A to PAD, falling, ss_100C_1v60 (ns)
     - 5.924
     - 2.540
     - 0.429
     - 2.784
     - 0.470
   * - energy of A rising, tt_025C_1v80 (pJ)
     - 0.05518
     - 0.1079
     - 1.96
     - 0.1086
     - 1.97
   * - energy of A rising, ss_n40C_1v60 (pJ)
     - 0.04109
     - 0.07918
     - 1.93
     - 0.07926
     - 1.93
   * - energy of A rising, ff_100C_1v95 (pJ)
     - 0.07578
     - 0.1445
     - 1.91
     - 0.1451
     - 1.91
   * - energy of A rising, ss_100C_1v60 (pJ)
     - 0.04359
     - 0.08507
     - 1.95
     - 0.08543
     - 1.96
   * - energy of A falling, tt_025C_1v80 (pJ)
     - 0.07282
     - 0.1480
     - 2.03
     - 0.1479
     - 2.03
   * - energy of A falling, ss_n40C_1v60 (pJ)
     - 0.05238
     - 0.1060
     - 2.02
     - 0.1064
     - 2.03
   * - energy of A falling, ff_100C_1v95 (pJ)
     - 0.09952
     - 0.2139
     - 2.15
     - 0.2100
     - 2.11
   * - energy of A falling, ss_100C_1v60 (pJ)
     - 0.05671
     - 0.1138
     - 2.01
     - 0.1142
     - 2.01
   * - sleep leakage, tt_025C_1v80 (pA)
     - 13.75
     - 7.693
     - 0.559
     - 7.672
     - 0.558
   * - sleep leakage, ss_n40C_1v60 (pA)
     - 2.239
     - 1.225
     - 0.547
     - 1.206
     - 0.539
   * - sleep leakage, ff_100C_1v95 (pA)
     - 1626
     - 102.3
     - 0.0629
     - 102.2
     - 0.0629

Our driver takes 2.65 times the kit's area and is faster on both edges at every corner. On c against c it reaches PAD in 0.27 to 0.29 of the kit's time on the rising edge and in 0.43 to 0.49 on the falling edge. The pull-up widths explain most of it, 15.075 um at L = 0.18 um against 3.88 um in series at 0.15 um, and so do the pull-downs, 8.2 um at 0.18 um against 2.6 um at 0.15 um. The rising edge is the slow edge of both cells at every corner, and both are slowest at ss_n40C_1v60, where the hvt pull-up is weakest. Our rc netlist is 11 % to 17 % slower than our c netlist on the rising edge and 10 % to 12 % on the falling edge, so the rc column overstates our delay against the kit's by that much.

Our sleep leakage is 0.54 to 0.56 of the kit's at tt and ss. At ff_100C_1v95 it is 0.063 of the kit's.

Our driver takes 1.91 to 2.15 times the kit's energy for each edge of A, at every corner, on c and on rc alike. A switches 23.3 um of output gate at L = 0.18 um in our driver (pg and ng), 4.19 um\ :sup:`2`, against 13.2 um at 0.15 um in the kit's, 1.98 um\ :sup:`2`. Our NAND and NOR add their own drains, with two fingers in the NAND's nfets and the NOR's pfets, while the kit's cell switches one gate net after an inverter.

The library at commit 587b0dc held the sizes of the first sizing loop (commit 25c6b81), in which ku_txoe_8 had L = 0.20 um and a pull-down of four fingers of 0.86 um. Its ku_txoe_8 is quoted at 0.298 of ebufn_8's rise at ss_n40C_1v60, 1.14 of its fall, 1.78 of its energy and 0.039 of its sleep leakage at ff_100C_1v95. Those figures were not rerun here. Against them, this run's ku_txoe_8 rises in about the same share of the kit's time (0.304) and falls in 0.524 of it, where the first loop's cell fell more slowly than the kit's. It takes 2.00 times the kit's energy and 0.063 of its ff leakage, about an eighth more energy and 1.6 times the leakage of the first loop's cell.

The drive variants were sized by the same loop, each on its own (doc/sizing.rst, section Results). ku_txoe_4 has L = 0.20 um on the devices that are off in sleep, keeps the seed's predriver widths and fingers, and drives PAD with six pfet fingers of 1.63 um and four nfet fingers of 1.045 um. ku_txoe_16 has L = 0.18 um on the same devices, its NOR's pfets at two fingers, and 19 pfet fingers of 1.69 um and 16 nfet fingers of 1.025 um.

Against the kit's cell, on our rc netlists, ku_txoe_4 takes 2.08 times the area, rises in 0.535 of its time at ss_n40C_1v60 and falls in 0.960, and leaks 0.0313 of its current at ff_100C_1v95. Unlike ku_txoe_8, its rc netlist is not faster than the kit's cell at every corner. It falls in 0.999 of the kit's time at tt_025C_1v80 and in 1.06 at ff_100C_1v95, while its c netlist falls in 0.823 to 0.955 of it. ku_txoe_16 takes 3.59 times the area, rises in 0.166 and falls in 0.379 of the kit's time, and leaks 0.109 of its current at ff_100C_1v95. At tt and ss, ku_txoe_4 leaks 0.18 to 0.20 of the kit's current and ku_txoe_16 1.06 to 1.08.

ku_txoe_16's energy for one rise and one fall of A is 4.11 times the kit's, because A switches 48.5 um of output gate at L = 0.18 um (8.73 um\ :sup:`2`). ku_txoe_4, with 14.0 um at L = 0.20 um (2.79 um\ :sup:`2`), takes 1.25 times the kit's energy. ku_txoe_16's falling edge at ff_100C_1v95 takes 5.83 times the kit's energy on c and 5.57 on rc, against 3.54 to 4.17 at the other corners. This run does not show the cause of that step.

.. list-table:: ku_txoe_4 against sky130_fd_sc_hd__ebufn_8 (``make study-ebufn`` at commit 8bf5753)
   :header-rows: 1

   * - figure
     - ebufn_8 (c)
     - ku_txoe_4 (c)
     - c / kit
     - ku_txoe_4 (rc)
     - rc / kit
   * - area (um2)
     - 26.28
     - 54.68
     - 2.08
     - 54.68
     - 2.08
   * - A to PAD, rising, tt_025C_1v80 (ns)
     - 9.985
     - 4.992
     - 0.500
     - 5.741
     - 0.575
   * - A to PAD, rising, ss_n40C_1v60 (ns)
     - 20.68
     - 9.902
     - 0.479
     - 11.06
     - 0.535
   * - A to PAD, rising, ff_100C_1v95 (ns)
     - 7.279
     - 3.493
     - 0.480
     - 4.084
     - 0.561
   * - A to PAD, rising, ss_100C_1v60 (ns)
     - 14.51
     - 7.344
     - 0.506
     - 8.171
     - 0.563
   * - A to PAD, falling, tt_025C_1v80 (ns)
     - 3.660
     - 3.300
     - 0.902
     - 3.658
     - 0.999
   * - A to PAD, falling, ss_n40C_1v60 (ns)
     - 4.796
     - 4.164
     - 0.868
     - 4.602
     - 0.960
   * - A to PAD, falling, ff_100C_1v95 (ns)
     - 3.111
     - 2.972
     - 0.955
     - 3.284
     - 1.06
   * - A to PAD, falling, ss_100C_1v60 (ns)
     - 5.924
     - 4.877
     - 0.823
     - 5.287
     - 0.892
   * - energy of A rising, tt_025C_1v80 (pJ)
     - 0.05518
     - 0.06917
     - 1.25
     - 0.07021
     - 1.27
   * - energy of A rising, ss_n40C_1v60 (pJ)
     - 0.04109
     - 0.05149
     - 1.25
     - 0.05151
     - 1.25
   * - energy of A rising, ff_100C_1v95 (pJ)
     - 0.07578
     - 0.09153
     - 1.21
     - 0.09157
     - 1.21
   * - energy of A rising, ss_100C_1v60 (pJ)
     - 0.04359
     - 0.05496
     - 1.26
     - 0.05504
     - 1.26
   * - energy of A falling, tt_025C_1v80 (pJ)
     - 0.07282
     - 0.08991
     - 1.23
     - 0.09033
     - 1.24
   * - energy of A falling, ss_n40C_1v60 (pJ)
     - 0.05238
     - 0.06641
     - 1.27
     - 0.06652
     - 1.27
   * - energy of A falling, ff_100C_1v95 (pJ)
     - 0.09952
     - 0.1178
     - 1.18
     - 0.1178
     - 1.18
   * - energy of A falling, ss_100C_1v60 (pJ)
     - 0.05671
     - 0.07094
     - 1.25
     - 0.07107
     - 1.25
   * - sleep leakage, tt_025C_1v80 (pA)
     - 13.75
     - 2.701
     - 0.196
     - 2.702
     - 0.196
   * - sleep leakage, ss_n40C_1v60 (pA)
     - 2.239
     - 0.4073
     - 0.182
     - 0.4074
     - 0.182
   * - sleep leakage, ff_100C_1v95 (pA)
     - 1626
     - 50.87
     - 0.0313
     - 50.85
     - 0.0313

.. list-table:: ku_txoe_16 against sky130_fd_sc_hd__ebufn_8 (``make study-ebufn`` at commit 8bf5753)
   :header-rows: 1

   * - figure
     - ebufn_8 (c)
     - ku_txoe_16 (c)
     - c / kit
     - ku_txoe_16 (rc)
     - rc / kit
   * - area (um2)
     - 26.28
     - 94.45
     - 3.59
     - 94.45
     - 3.59
   * - A to PAD, rising, tt_025C_1v80 (ns)
     - 9.985
     - 1.719
     - 0.172
     - 1.953
     - 0.196
   * - A to PAD, rising, ss_n40C_1v60 (ns)
     - 20.68
     - 3.078
     - 0.149
     - 3.441
     - 0.166
   * - A to PAD, rising, ff_100C_1v95 (ns)
     - 7.279
     - 1.285
     - 0.176
     - 1.468
     - 0.202
   * - A to PAD, rising, ss_100C_1v60 (ns)
     - 14.51
     - 2.534
     - 0.175
     - 2.792
     - 0.192
   * - A to PAD, falling, tt_025C_1v80 (ns)
     - 3.660
     - 1.170
     - 0.320
     - 1.300
     - 0.355
   * - A to PAD, falling, ss_n40C_1v60 (ns)
     - 4.796
     - 1.658
     - 0.346
     - 1.817
     - 0.379
   * - A to PAD, falling, ff_100C_1v95 (ns)
     - 3.111
     - 0.9926
     - 0.319
     - 1.108
     - 0.356
   * - A to PAD, falling, ss_100C_1v60 (ns)
     - 5.924
     - 1.689
     - 0.285
     - 1.837
     - 0.310
   * - energy of A rising, tt_025C_1v80 (pJ)
     - 0.05518
     - 0.2211
     - 4.01
     - 0.2223
     - 4.03
   * - energy of A rising, ss_n40C_1v60 (pJ)
     - 0.04109
     - 0.1621
     - 3.95
     - 0.1629
     - 3.97
   * - energy of A rising, ff_100C_1v95 (pJ)
     - 0.07578
     - 0.2791
     - 3.68
     - 0.2802
     - 3.70
   * - energy of A rising, ss_100C_1v60 (pJ)
     - 0.04359
     - 0.1737
     - 3.98
     - 0.1742
     - 4.00
   * - energy of A falling, tt_025C_1v80 (pJ)
     - 0.07282
     - 0.3031
     - 4.16
     - 0.3039
     - 4.17
   * - energy of A falling, ss_n40C_1v60 (pJ)
     - 0.05238
     - 0.1852
     - 3.54
     - 0.1860
     - 3.55
   * - energy of A falling, ff_100C_1v95 (pJ)
     - 0.09952
     - 0.5806
     - 5.83
     - 0.5545
     - 5.57
   * - energy of A falling, ss_100C_1v60 (pJ)
     - 0.05671
     - 0.2153
     - 3.80
     - 0.2171
     - 3.83
   * - sleep leakage, tt_025C_1v80 (pA)
     - 13.75
     - 14.80
     - 1.08
     - 14.80
     - 1.08
   * - sleep leakage, ss_n40C_1v60 (pA)
     - 2.239
     - 2.372
     - 1.06
     - 2.369
     - 1.06
   * - sleep leakage, ff_100C_1v95 (pA)
     - 1626
     - 177.6
     - 0.109
     - 177.6
     - 0.109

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

While OE is high, nx stays at VGND and oeb at 0, so they do not switch. ``kumo.ebufn.node_capacitances_fF`` sums the capacitance of pg, ng and py from build/extracted/ku_txoe_8.spice, and PAD's is taken from the committed Liberty file. The command prints each node's total and sets the hand figure against the delay bench on the rc netlist:

.. list-table:: Hand figure of the energy at tt_025C_1v80 (ku_txoe_8, rc) (``make study-ebufn`` at commit 8bf5753)
   :header-rows: 1

   * - figure
     - value
   * - PAD (fF)
     - 14.3
   * - pg (fF)
     - 30.3
   * - ng (fF)
     - 21
   * - py (fF)
     - 2.9
   * - sum (fF)
     - 68.5
   * - hand figure, VPWR^2 times the sum (pJ)
     - 0.2219
   * - delay bench, rise + fall (pJ)
     - 0.1086 + 0.1479 = 0.2565
   * - bench over hand
     - 1.156
   * - short circuit, rise + fall (pJ)
     - 0.005927 + 0.008315, 5.6% of the bench

The split of each node below was computed from the same netlist at commit 8bf5753 with the functions and constants of kumo.ebufn (``capacitors``, ``devices``), outside ``make study-ebufn``, which prints the totals alone. The capacitances between PAD and the gate nets further down come from the same computation.

- PAD is the capacitance of pin PAD in lib/kumo__tt_025C_1v80.lib, the charge over the swing with the driver off.
- pg takes 4.38 fF from the extracted capacitors. The gates of the nine output pfets give C\ :sub:`ox` W L = 22.15 fF with toxe = 4.23 nm, and their overlap on both sides 1.79 fF with cgso = cgdo = 0.0593 fF/um. The drains of the NAND on pg add 0.61 fF of overlap and 1.40 fF of junction at zero bias.
- ng takes 3.14 fF of capacitors, 12.29 fF of gate with toxe = 4.148 nm, 4.02 fF of gate overlap with 0.2449 fF/um, and 0.51 fF of overlap and 1.03 fF of junction from the NOR's drains.
- py, the NOR's node between its two pfets, is counted over the whole swing. It takes 1.16 fF of capacitors, 0.38 fF of overlap and 1.37 fF of junction.

The constants are those of the kit's tt model cards for nfet_01v8 and pfet_01v8_hvt. The junctions use cjs = 1.35 and 0.746 fF/um\ :sup:`2` and cjsws = 0.0367 and 0.0928 fF/um.

The delay bench comes out 1.156 times the hand figure. The hand figure leaves out two parts, which account for 0.028 pJ of the 0.035 pJ between them:

- The short circuit, 5.6 % of the bench (table above). It was measured in the same deck by integrating the current through each transistor that turns off in the edge (a pfet whose gate rises, an nfet whose gate falls). Such a transistor conducts only while the other side already pulls its node, so all its charge flows from VPWR to VGND.
- The second charge of the capacitance between PAD and the gate nets, which swing against each other. Each cycle takes 3 C VPWR\ :sup:`2` of it, where the sum counts 2. This is 1.63 fF to pg and 2.60 fF to ng (capacitors and gate overlap), 0.014 pJ.

It also counts some charge that the cell does not take, in the output pfets' channel below threshold and in the capacitance between pg and ng, which swing together.

tests/test_ebufn.py runs the delay bench at tt_025C_1v80 on build/extracted/ku_txoe_8.spice and holds the sum of both edges within 25 % of the hand figure. The parts that the hand figure leaves out stay inside this band, and a figure that is doubled (2.31 times the hand figure) or halved (0.58) falls outside. A swap of the two edges leaves the sum unchanged. The test therefore also holds each edge between zero and the band's upper end, 0.277 pJ. This catches the load's CV\ :sup:`2` taken off the falling edge instead of the rising one, which moves each edge by 16.2 pJ. A run of the test on a copy of the deck changed that way failed at 16.27 pJ, before the energy was corrected. An exchange of the two labels alone cannot be seen by energy, because the split between the edges depends on whether each gate's charge returns to VPWR or to VGND, which no node capacitance tells. The same file holds the short circuit under 10 % of the bench's energy.

Not run
-------

- The kit's cell on an rc netlist, which ``signoff extract`` does not give.
- Enable and disable timing from OE and TE_B, and any slew or load other than 0.4 ns and 5 pF. The kit's own Liberty tables for this cell end at 0.381 pF, so they hold no figure at the pad load.
- Sleep leakage at ss_100C_1v60.
- The hand figure of the energy for ku_txoe_4 and ku_txoe_16, which is made for ku_txoe_8 only.
- ``make study-ebufn`` is outside CI, and ``signoff run`` does not repeat it.
