Seed sizes
==========

The sizing loop starts from a hand sizing of each target, its seed, and is judged against it (kumo architecture, section Sizing loop). The seed sizes are in sizes.toml, in um per finger, and nf is the number of fingers of one device. In the driver's NAND and NOR each side has two devices, one for each input, and each of them has nf fingers. This note gives the reasons for each seed.

ku_txoe_8
---------

The output stage uses the finger widths of the SKY130 inverter (Argon guide), section Place the devices, with nf = 8 for drive 8. Both output devices have L = 0.15 um, the least that the models take.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 10 28

   * - device
     - kind
     - w
     - nf
     - l
     - drives
   * - out_n
     - nfet_01v8
     - 1.0
     - 8
     - 0.15
     - PAD low
   * - out_p
     - pfet_01v8_hvt
     - 1.6
     - 8
     - 0.15
     - PAD high
   * - nand_n
     - nfet_01v8
     - 1.0
     - 1
     - 0.15
     - PG low, which turns the pull-up on
   * - nand_p
     - pfet_01v8_hvt
     - 1.0
     - 1
     - 0.15
     - PG high
   * - nor_n
     - nfet_01v8
     - 0.65
     - 1
     - 0.15
     - NG low
   * - nor_p
     - pfet_01v8_hvt
     - 1.6
     - 1
     - 0.15
     - NG high, which turns the pull-down on
   * - inv_n
     - nfet_01v8
     - 0.65
     - 1
     - 0.15
     - OEB low
   * - inv_p
     - pfet_01v8_hvt
     - 1.0
     - 1
     - 0.15
     - OEB high

The pull-up is a high-threshold pfet, so we expect it to be the weaker of the two output devices even at 1.6 times the width of the pull-down. We keep the guide's ratio for the seed and leave the balance to the loop, whose variables are nf, w and L of the two output devices.

The predriver is sized for the edges that switch the output on. A rising edge at PAD needs PG to fall through the NAND's two series nfets, so they are as wide as an output finger. A falling edge at PAD needs NG to rise through the NOR's two series pfets, which are high-threshold and in series, so they take the pfet width of an output finger. The devices that turn an output device off, and the enable inverter, which loads only two gates, are smaller. Every predriver device has one finger at L = 0.15 um. The generator draws the predriver at any nf and any L from 0.15 to 0.25 um (Slice template, section Drivers, ku_txoe_N), and we leave both to the loop.

The seed is 22 grid steps wide, 9.46 um by 5.78 um, since every row slice is a whole number of sites of two grid steps (doc/slice_template.rst). ``signoff run signoff/kumo.toml`` reports an area of 54.679 um2 for it at the commit that lands ku_rxen_1 and ku_clamp_gg. No delay, energy or leakage of the seed has been characterised yet, so the delay bound that the seed will set is not known.

ku_txoe_4 and ku_txoe_16
------------------------

The drive variants take the output stage of ku_txoe_8 with four and with sixteen fingers, at its finger widths (1.0 um for out_n, 1.6 um for out_p) and L = 0.15 um, behind the predriver of ku_txoe_8, device for device. Every device has L = 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 14 10 24

   * - device
     - kind
     - w
     - nf
     - l
     - as in
   * - out_n
     - nfet_01v8
     - 1.0
     - 4 and 16
     - 0.15
     - ku_txoe_8, other nf
   * - out_p
     - pfet_01v8_hvt
     - 1.6
     - 4 and 16
     - 0.15
     - ku_txoe_8, other nf
   * - predriver
     -
     -
     - 1
     - 0.15
     - ku_txoe_8, every device

We keep the predriver of ku_txoe_8 for two reasons:

- The delay rows of both cells were set from this sizing (Specification, section Drivers and receivers). The bound of a target is its seed's delay with 2 %, so the seed must be the sizing that the bound names, or meeting the bound would no longer mean a delay no worse than the seed's.
- The predriver's size and L belong to the loop, whose variables include the predriver's devices that are off in sleep (design review R16). A seed with one predriver for the three drivers gives the loop one starting point for them.

ku_txoe_4 puts half the gate load of ku_txoe_8 on PG and NG, and ku_txoe_16 twice, so the predriver is faster than ku_txoe_4 needs and slower than ku_txoe_16 could use. The rising edge of ku_txoe_16 at -40 C takes more than half of the 6.33 ns of ku_txoe_8, and that of ku_txoe_4 less than twice.

The seeds are 18 and 30 grid steps wide, 7.74 um and 12.9 um by 5.78 um. Their output stages begin on grid line 12, as in ku_txoe_8, and OE and A keep grid lines 1 and 7.

``signoff run signoff/kumo.toml`` measured the seeds on their rc netlists at commit f9b5446. Every row is met but the two ff sleep rows, which the seeds miss with every device at L = 0.15 um, as ku_txoe_8 does.

.. list-table:: Seed figures of ku_txoe_4 and ku_txoe_16 against the rows
   :header-rows: 1
   :widths: 20 18 16 12 16 12

   * - row
     - where
     - ku_txoe_4
     - limit
     - ku_txoe_16
     - limit
   * - delay
     - ss_n40C_1v60, -40 C
     - 12.097 ns (rise)
     - 12.35 ns
     - 3.4817 ns (rise)
     - 3.55 ns
   * - delay
     - ss_n40C_1v60, 100 C
     - 9.000 ns (rise)
     - 12.35 ns
     - 2.7297 ns (rise)
     - 3.55 ns
   * - sleep_ff
     - ff_100C_1v95
     - 443.8 pA, missed
     - 100 pA
     - 1405.8 pA, missed
     - 400 pA
   * - sleep_tt
     - tt_025C_1v80
     - 6.974 pA
     - 8 pA
     - 23.21 pA
     - 32 pA
   * - sleep_ss
     - ss_n40C_1v60
     - 1.265 pA
     - 1.6 pA
     - 4.306 pA
     - 6.4 pA
   * - area
     - every corner
     - 44.74 um2 (18 grid steps)
     - 60 um2
     - 74.56 um2 (30 grid steps)
     - 95 um2

The worst sleep state is A = 0 with PAD at VPWR at ff_100C_1v95 and A at VPWR with PAD at 0 at the other two corners, in both cells. The falling edges take 4.039 and 4.575 ns (ku_txoe_4) and 1.980 and 1.893 ns (ku_txoe_16) at -40 and 100 C.

ku_rxen_1
---------

The receiver is held to a delay from PAD to Y into a core load (kumo architecture, section Specification). We size the seed for 10 fF at Y, a few gate inputs of a 1.8 V core and their wire. Every device has one finger, and the NAND and the output pull-down have L = 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 10 28

   * - device
     - kind
     - w
     - nf
     - l
     - drives
   * - pad_n
     - nfet_01v8
     - 0.84
     - 1
     - 0.15
     - X low, in series with en_n
   * - en_n
     - nfet_01v8
     - 0.84
     - 1
     - 0.15
     - X low, and cuts the NAND's path to VGND while EN is low
   * - pad_p
     - pfet_01v8_hvt
     - 1.7
     - 1
     - 0.15
     - X high when PAD falls
   * - en_p
     - pfet_01v8_hvt
     - 0.65
     - 1
     - 0.15
     - X high when EN falls
   * - out_n
     - nfet_01v8
     - 0.65
     - 1
     - 0.15
     - Y low
   * - out_p
     - pfet_01v8_hvt
     - 1.7
     - 1
     - 0.15
     - Y high

Both edges of PAD pass through two stages. A rising PAD pulls X low through the two series nfets, and out_p then pulls Y high. A falling PAD pulls X high through pad_p alone, and out_n then pulls Y low.

- The series nfets are 0.84 um each, so the stack drives X about as well as one nfet of 0.42 um. X carries only the gates of out_n and out_p.
- pad_p is a high-threshold pfet that works against the stack, so we expect the NAND's switching point below half of VPWR. A slow falling edge at PAD must then go further before X turns. We give pad_p the largest w that the pfet band takes (1.7 um), which raises the switching point as far as one finger allows.
- en_p only pulls X high when EN falls and puts the receiver to sleep. No delay is specified for this edge, so it gets a small device.
- The output inverter drives the core load. Its pull-up is a high-threshold pfet, so we give it the band's largest w against 0.65 um for the pull-down, a larger ratio than the 1.6 of the driver's output stage.

With EN low, X is high and Y is low, so the sleep leakage flows through out_p, which is off, and through the NAND's stack, whose en_n is off. These two devices are the loop's variables. The seed gives them L = 0.15 um, and the generator draws every device of the receiver at any nf, any w that the band takes and any L from 0.15 to 0.25 um.

The seed is 10 grid steps wide, 4.3 um by 5.78 um. ``signoff run signoff/kumo.toml --only lvs`` reports an area of 24.854 um2 for it at the commit that adds this section. No delay, energy or leakage of the seed has been characterised by a committed bench yet, so the delay bound that the seed will set is not known.

ku_rxen_2
---------

ku_rxen_2 drives twice the core load of ku_rxen_1, 20 fF, within the delay of ku_rxen_1 into that load with 3 % (Specification, section Drivers and receivers). Its seed gives every device of ku_rxen_1 two fingers at the same w and L = 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 10 28

   * - device
     - kind
     - w
     - nf
     - l
     - drives
   * - pad_n
     - nfet_01v8
     - 0.84
     - 2
     - 0.15
     - X low, in series with en_n
   * - en_n
     - nfet_01v8
     - 0.84
     - 2
     - 0.15
     - X low, and cuts the NAND's path to VGND while EN is low
   * - pad_p
     - pfet_01v8_hvt
     - 1.7
     - 2
     - 0.15
     - X high when PAD falls
   * - en_p
     - pfet_01v8_hvt
     - 0.65
     - 2
     - 0.15
     - X high when EN falls
   * - out_n
     - nfet_01v8
     - 0.65
     - 2
     - 0.15
     - Y low
   * - out_p
     - pfet_01v8_hvt
     - 1.7
     - 2
     - 0.15
     - Y high

Both stages of ku_rxen_1 scale together. The output inverter has twice the width for twice the load, and then puts twice the gate load on X, so the NAND gets twice the width too. Every node then sees twice the load through twice the drive, and the delay into 20 fF stays near that of ku_rxen_1 into 10 fF. The ratio of every pull-up to its pull-down is that of ku_rxen_1, so the switching point and the input levels stay where they are. pad_p and out_p already have the largest w that the pfet band takes (1.7 um), so they need a second finger, and every other device takes one too so that the ratios hold finger by finger.

The sleep leakage doubles with the widths. ku_rxen_1 takes 73 % of its tt row and 52 % of its ss row, so ku_rxen_2 keeps the same margins against rows that also double.

The seed is 12 grid steps wide, 5.16 um by 5.78 um.

``signoff run signoff/kumo.toml`` measured the seed on its rc netlist at commit f9b5446. Every row is met but rxen2_sleep_ff, which the seed misses with every device at L = 0.15 um, as ku_rxen_1 does.

.. list-table:: Seed figures of ku_rxen_2 against the rows
   :header-rows: 1
   :widths: 22 30 26 22

   * - row
     - where
     - measured
     - limit
   * - rxen2_delay
     - ss_n40C_1v60, -40 C
     - 0.4404 ns (fall)
     - at most 0.449 ns
   * - rxen2_delay
     - ss_n40C_1v60, 100 C
     - 0.3520 ns (fall)
     - at most 0.449 ns
   * - rxen2_sleep_ff
     - ff_100C_1v95
     - 235.1 pA (PAD = VPWR), missed
     - at most 60 pA
   * - rxen2_sleep_tt
     - tt_025C_1v80
     - 2.909 pA (PAD = VPWR)
     - at most 4 pA
   * - rxen2_sleep_ss
     - ss_n40C_1v60
     - 0.5234 pA (PAD = VPWR)
     - at most 1.0 pA
   * - rxen2_area
     - every corner
     - 29.82 um2 (12 grid steps)
     - at most 40 um2
   * - rxen2_vil
     - tt, ss, ff
     - 0.4441, 0.4162, 0.4637
     - at least 0.35
   * - rxen2_vih
     - tt, ss, ff
     - 0.4581, 0.4224, 0.4973
     - at most 0.65

The rising edges take 0.3549 and 0.3132 ns at -40 and 100 C. ku_rxen_1 as now drawn takes 0.4677 ns into 10 fF at -40 C on the same run, so the seed of ku_rxen_2 is faster into twice the load. With two fingers every drain column of X and Y lies between two fingers, so X and Y carry less drain junction for each um of width than in ku_rxen_1.

ku_clamp_gg
-----------

Both devices of the clamp are off in normal operation, so its seed is set by its leakage at ff_100C_1v95, where both leak most. The rows that it must meet are in doc/spec.rst.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 10 28

   * - device
     - kind
     - w
     - nf
     - l
     - clamps
   * - nfet
     - nfet_01v8
     - 1.0
     - 4
     - 0.6
     - PAD to VGND
   * - pfet
     - pfet_01v8_hvt
     - 1.6
     - 4
     - 0.6
     - PAD to VPWR

The fingers take the widths of the driver's output stage, 1.0 um for the nfet and 1.6 um for the pfet, both inside the bands of the slice template. Four fingers give 4 um of nfet and 6.4 um of pfet, which we take as the least clamp worth having.

The nfet sets the leakage figure, with PAD at VPWR. Its off current falls with L, as the bare device of the seed's four fingers of 1.0 um shows at ff_100C_1v95:

.. list-table::
   :header-rows: 1
   :widths: 20 30

   * - l (um)
     - off current (pA)
   * - 0.15
     - 324.3
   * - 0.5
     - 43.4
   * - 0.6
     - 32.1
   * - 0.8
     - 20.9

At L = 0.5 um the nfet alone takes 43 pA of the 100 pA limit, and the schematic has no junction area, so extraction will add the leakage of the drain junctions on top. L = 0.6 um keeps the figure near a third of the limit. A longer L would lower it further, but the finger pitch grows with L, so the slice grows wider while the clamp gets weaker. The pfet_01v8_hvt leaks far less than the nfet at the same L. We give it the same L all the same, so that both rows have one finger pitch (0.88 um) and the drains of both devices line up under PAD.

The seed's figures on its schematic (tests/cases/clamp_bench/ku_clamp_gg.spice) are:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - pad_leakage_pA
     - largest at
     - pad_capacitance_fF
   * - tt_025C_1v80
     - 0.763
     - PAD at 0 (pfet)
     - 3.22
   * - ss_n40C_1v60
     - 0.207
     - PAD at 0 (pfet)
     - 3.39
   * - ff_100C_1v95
     - 32.3
     - PAD at VPWR (nfet)
     - 3.08

Both rows hold at every corner with more than half of each limit to spare. The worst leakage is a third of its limit and the worst capacitance is 7 % of its limit, so the capacitance sets nothing here.

On the extracted netlist of the layout (``parasitics = "c"``), ``signoff sim signoff/kumo.toml clamp_leakage --corner CORNER`` and the same for clamp_capacitance print the figures below at the commit that lands the clamp's layout. The wiring and the drain junctions of the layout double the capacitance of the schematic and add about 2 pA of leakage at ff_100C_1v95.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - corner
     - pad_leakage_pA
     - pad_capacitance_fF
   * - tt_025C_1v80
     - 0.723
     - 6.30
   * - ss_n40C_1v60
     - 0.167
     - 6.56
   * - ff_100C_1v95
     - 34.7
     - 6.04

The figures above come from the benches and decks of the commit that adds this section. The off currents are printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo import spice
   ff = spice.corners()['ff_100C_1v95']
   for l in (0.15, 0.5, 0.6, 0.8):
       print(l, spice.run('tests/cases/clamp_bench/nfet_off.sp', f'build/seed/nfet_off/{l}', ff,
                          params={'finger_w': 1.0, 'finger_l': l, 'fingers': 4}, figures=['nfet_off_pA'])['nfet_off_pa'])"

and the seed's figures by:

.. code-block:: sh

   .venv/bin/python -c "import os, subprocess
   from kumo import spice
   netlist = 'tests/cases/clamp_bench/ku_clamp_gg.spice'
   for name, corner in spice.corners().items():
       folder = f'build/seed/clamp_leakage/{name}'
       spice.run('benches/clamp_leakage.sp', folder, corner, netlist=netlist)
       leakage = subprocess.run(['python3', 'benches/clamp_leakage.py'], env={**os.environ, 'SIGNOFF_DIR': folder},
                                capture_output=True, text=True, check=True).stdout.splitlines()
       capacitance = spice.run('benches/clamp_capacitance.sp', f'build/seed/clamp_capacitance/{name}', corner,
                               netlist=netlist, figures=['pad_capacitance_fF'])['pad_capacitance_ff']
       print(name, *leakage, f'pad_capacitance_fF = {capacitance}')"

ku_inv_4
--------

ku_inv_4 inverts the enable of a pad driver, so it drives one OE pin and its wire, some 5 to 15 fF, and no row of the specification holds it. Its four fingers are the issue's, and we take the w of the driver's enable inverter for the nfet and the pfet width of an output finger for the pull-up.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 10

   * - device
     - kind
     - w
     - nf
     - l
   * - nfet
     - nfet_01v8
     - 0.65
     - 4
     - 0.15
   * - pfet
     - pfet_01v8_hvt
     - 1.6
     - 4
     - 0.15

The pull-up is 2.5 times as wide as the pull-down, and the rising edge of Y is still the slow one. The Liberty files that ``make lib`` wrote at the commit that adds the cell give, at 0.4 ns on A and 10 fF on Y:

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - figure
     - tt_025C_1v80
     - ss_n40C_1v60
     - ff_100C_1v95
   * - A to Y, Y rising (ns)
     - 0.1523
     - 0.2754
     - 0.0938
   * - A to Y, Y falling (ns)
     - 0.0759
     - 0.1449
     - 0.0459
   * - capacitance of A (pF)
     - 0.01256
     - 0.01156
     - 0.01344
   * - leakage, mean of both states (nW)
     - 0.005273
     - 0.000813
     - 0.4292

Both edges are far below the driver's enable arcs, which take about 1 ns, so we leave the balance as it is. The slice is 8 grid steps wide (19.88 um\ :sup:`2`), because Y stands on its own grid line past the stage, as in the receivers.

ku_tiehl
--------

ku_tiehl holds OE and A of a spare driver low and the EN of a spare receiver high, so each output drives only gates and never a current. Both devices take the widths of the driver's enable inverter, 0.65 um for the nfet and 1.0 um for the pfet, with one finger at L = 0.15 um, the only L that the generator draws (doc/slice_template.rst, section ku_tiehl). In the steady state both devices are on with no voltage across their channels, so the cell leaks only through its junctions, 1.8 to 4.4 fW over the three corners in the same Liberty files. The slice is 4 grid steps wide (9.94 um\ :sup:`2`).

Sizing loop
-----------

``make sizing`` (``python -m kumo.sizing --write``) sizes ku_txoe_4, ku_txoe_8, ku_txoe_16 and ku_rxen_1, and runs and reports ku_rxen_2 too (kumo architecture, section Sizing loop). It starts each target from its seed, which sizes.toml keeps as the table [CELL.seed] once the loop has written a sized entry, and it writes the chosen sizes into [CELL], which the library builds.

Variables
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - family
     - L, stepped together over 0.15, 0.18, 0.20 and 0.25 um
     - widths, each edge's devices scaled together
   * - ku_txoe_N
     - out_n, out_p, inv_n (the enable inverter's nfet), nand_n (the NAND's nfets, the OE-gated one among them) and nor_p (the NOR's pfets, the OEB-gated one among them)
     - PAD rising: out_p. PAD falling: out_n.
   * - ku_rxen_N
     - out_p (the output inverter's pull-up) and en_n (the EN-gated series nfet), the two devices that hold VPWR across their channels with EN low at every PAD level
     - Y rising: pad_n, en_n and out_p. Y falling: pad_p and out_n.

A width is the total width of a device over the seed's. It is drawn with the fewest fingers that the band takes and w rounded up to the 5 nm grid, so a trial is never narrower than the scale asks. nf and L of the devices that are not variables stay at the seed's.

Search
~~~~~~

- Every target's first evaluation is its seed. Its delay at ss_n40C_1v60 and -40 C must lie within 2 % of the committed Liberty at the bench's point, and its sleep figure at each corner within 5 % of the worst state of the committed Liberty with the enable off, which holds PAD at 0 and at VPWR as the sleep bench does. Otherwise the target fails and ``make sizing`` exits 1 (design review R21).
- The delay limit is the lesser of the target's locked delay row and the seed's measured delay (R3). The area bound is its locked area row.
- For each L, each edge's scale is first estimated from delay inversely proportional to width, from the last accepted point, and then solved alone against the limit with ``scipy.optimize.newton`` without a derivative (the secant method), at most three steps, within 1 % of the limit. The solved scales are widened by 1 %, rounded up on the grid and measured again. Where the binding edge then misses, its scale grows by 3 %, at most twice. An L whose rounded trial misses the limit, or exceeds the area bound, ends as an infeasible row, and the next L starts from the last accepted point.
- A trial is measured by one evaluation: its GDS and CDL under build/sizing/TARGET/N/, ``signoff extract signoff/sizing.toml`` with parasitics rc, and the decks of the spec benches, the delay at ss_n40C_1v60 at -40 C and 100 C and the sleep leakage at the three Liberty corners, five ngspice sessions at once through a process pool of KUMO_JOBS workers. A trial whose extraction or simulation fails is a row with its reason.
- Two scales that round to the same fingers and widths are one trial, measured once. A target takes at most 40 evaluations, counted.
- The objective is the worst sleep leakage over corners, chosen by ``kumo.limits.worst``. The chosen point is the one of least objective among the trials that meet the delay limit and the area bound. A trial that also meets every sleep row is feasible. The acceptance of a target is a lower worst sleep leakage than the seed's at no worse delay, and the loop must reach it on at least 3 of the 4 targets.

Results
~~~~~~~

``make sizing`` (``python -m kumo.sizing --write``) ran from the seeds at commit d8e410e with eight workers on an 8-core machine, and wrote the chosen sizes into sizes.toml. doc/sizing-loop.rst holds its report: every evaluation of every target, with the non-dominated points and the chosen point marked. The figures below are that run's. The worst sleep leakage over corners is the ff_100C_1v95 figure of every point.

.. list-table:: Seed and sized figures (``make sizing`` started at commit d8e410e)
   :header-rows: 1
   :widths: 13 13 13 9 12 12 8 8 6 6

   * - target
     - worst sleep, seed (pA)
     - worst sleep, sized (pA)
     - seed / sized
     - delay, seed (ns)
     - delay, sized (ns)
     - L (um)
     - area (um2)
     - evaluations
     - time (s)
   * - ku_txoe_4
     - 443.8
     - 35.48
     - 12.5
     - 12.10
     - 11.98
     - 0.25
     - 59.65
     - 23
     - 186
   * - ku_txoe_8
     - 764.5
     - 63.34
     - 12.1
     - 6.333
     - 6.306
     - 0.20
     - 69.59
     - 27
     - 245
   * - ku_txoe_16
     - 1406
     - 171.1
     - 8.2
     - 3.482
     - 3.465
     - 0.18
     - 89.47
     - 37
     - 480
   * - ku_rxen_1
     - 121.9
     - 15.63
     - 7.8
     - 0.4677
     - 0.4673
     - 0.20
     - 29.82
     - 30
     - 239
   * - ku_rxen_2 (reported)
     - 235.1
     - 36.01
     - 6.5
     - 0.4404
     - 0.4360
     - 0.18
     - 34.80
     - 28
     - 229

Every target lowers its worst sleep leakage at no worse delay, so the acceptance holds on 4 of the 4 targets, and ku_rxen_2 does too. Every chosen point also meets the sleep rows of all three corners, the ff rows among them (100, 200, 400, 30 and 60 pA in the order of the table), inside the area bound. The aim of a tenth of the seed's leakage is reached by ku_txoe_4 and ku_txoe_8 and missed by ku_txoe_16 (8.2 times lower) and ku_rxen_1 (7.8 times lower):

- ku_txoe_16 is held by its area bound. At L = 0.20 um its trials met the delay with 101 pA at ff but took 99.42 um2 against 95 um2, and at 0.25 um 159 um2. Its chosen point keeps L = 0.18 um.
- ku_rxen_1 is held by its area bound too. At L = 0.25 um it reached 12.13 pA at 0.4818 ns in 34.80 um2, above both the delay limit and the 30 um2 bound.

The loop's L steps lower the channels' leakage and leave the drain junctions. On the sized ku_txoe_8 at ff_100C_1v95, with A and PAD at 0, the reverse-biased drain junctions give 11.7 of the state's 60.50 pA: the same extracted netlist with every drain and source area and perimeter removed reads 48.76 pA (doc/spec.rst, section Second methods, on the library of commit bfb46c8). Each output finger that the width solver adds brings its drain junction too, so a later loop that steps L further meets this part as a floor.

The seeds keep their place in sizes.toml as [CELL.seed] with the committed figures that their first evaluation reproduced, and the CI run of pytest starts the loop from the seed of ku_rxen_1 against those figures. The 145 evaluations took 1379 s in all, 9.5 s on average, against the 30 s of the plan's estimate (design review R15), because model loading takes under 1 s here and the five sessions of an evaluation run at once. 108 of the 145 rows are infeasible: 74 above the delay limit, 32 above the area bound and 2 where no width inside the bounds met the limit after the bumps.
