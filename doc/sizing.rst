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
     - L, stepped together over 0.16, 0.17, 0.18, 0.20 and 0.25 um
     - width factors
   * - ku_txoe_N
     - out_n, out_p, inv_n (the enable inverter's nfet), nand_n (the NAND's nfets, the OE-gated one among them) and nor_p (the NOR's pfets, the OEB-gated one among them)
     - PAD rising: out_p, and its predriver nand_n, which pulls PG low. PAD falling: out_n, and its predriver nor_p, which pulls NG high.
   * - ku_rxen_N
     - out_p (the output inverter's pull-up) and en_n (the EN-gated series nfet), the two devices that hold VPWR across their channels with EN low at every PAD level
     - Y rising: pad_n, en_n and out_p, scaled together. Y falling: pad_p and out_n, scaled together.

A width factor is the total width of its devices over the seed's. An output device is drawn with the fewest fingers that the band takes and w rounded up to the 5 nm grid, so a trial is never narrower than the factor asks. A predriver takes rungs instead: the seed, one finger at the band's edge (1.06 times the seed for nand_n and nor_p), then two and three fingers of the seed's w. Fingers narrower than the seed's would put the predriver in the models' narrow-width range, where a pfet_01v8_hvt at ff_100C_1v95 leaks 230 pA at w = 0.965 um against 67 pA at 1.7 um (design review P3). nf and L of the devices that are not variables stay at the seed's.

Search
~~~~~~

- Every target's first evaluation is its seed. Its delay at ss_n40C_1v60 and -40 C must lie within 2 % of the committed Liberty at the bench's point, and its sleep figure at each corner within 5 % of the worst state of the committed Liberty with the enable off, which holds PAD at 0 and at VPWR as the sleep bench does. Otherwise the target fails and ``make sizing`` exits 1 (design review R21).
- A trial is timed into three loads of its cell's Liberty load index at the stated input slew (0.4 ns from A, 0.5 ns from PAD): the least, the stated and the largest (0.5, 5 and 20 pF for a driver, and 1 fF, 10 fF times N and 200 fF for a receiver). It meets the delay where, at each of them, its worse edge at the worse of -40 C and 100 C is no slower than the seed's worse edge there, measured in the seed's own evaluation, and at the stated load no slower than the locked delay row either (R3, R22). The area bound is the locked area row.
- Every width factor starts an L from its value at the last accepted point and never falls below it, so a trial never spends the slack of the better edge (P1). The L steps at or below the seed's L are therefore skipped.
- For a driver, each edge's predriver comes first. It climbs its rungs while the least load binds its edge harder than the stated and the largest load do, and a rung that does not speed the least load by 1 % is given back (P2, P5). Each output factor is then estimated from delay inversely proportional to width at its binding load and solved alone with ``scipy.optimize.newton`` without a derivative (the secant method), at most three steps, within 1 % of the limit: a driver's output device against the stated and the largest load, a receiver's devices against all three. The solved output factors are widened by 1 %, rounded up on the grid and measured again. Where the trial then misses, a miss at the least load takes the predriver's next rung if that speeds it, and otherwise the edge's output factor grows by a secant step from its last two trials to just inside the limit, at least 3 % and at most 50 %, up to four times (P9). An L whose last trial still misses ends as an infeasible row, and the next L starts from the last accepted point.
- A trial is measured by one evaluation: its GDS and CDL under build/sizing/TARGET/N/, ``signoff extract signoff/sizing.toml`` with parasitics rc, and the decks of the spec benches, the delay at ss_n40C_1v60 at -40 C and at 100 C (each session timing the three loads in turn) and the sleep leakage at the three Liberty corners, five ngspice sessions at once through a process pool of KUMO_JOBS workers. A trial whose drawn area lies above the bound is neither extracted nor simulated (P2), and a trial whose extraction or simulation fails is a row with its reason.
- Two factor sets that round to the same fingers and widths are one trial, measured once. A target takes at most 40 simulated evaluations, counted, and at most 80 trials in all.
- The objective is the worst sleep leakage over corners, chosen by ``kumo.limits.worst``. The chosen point is the one of least objective among the trials that meet the delay limits at all three loads and the area bound. A trial that also meets every sleep row is feasible. The acceptance of a target is a lower worst sleep leakage than the seed's at no worse delay at all three loads, and the loop must reach it on at least 3 of the 4 targets. A target that is not accepted keeps its seed in sizes.toml.

The loop does not judge the drivers' enable and disable arcs. A wider nor_p loads OEB, and the review measured ku_txoe_8's disable arc at 0.530 ns with its predriver doubled against the seed's 0.457 ns (design review P7). ``make lib-loads`` compares these arcs with the seeds' too (section Results).

Results
~~~~~~~

``make sizing`` (``python -m kumo.sizing --write``) ran from the seeds at commit 58b2cc3 with eight workers on an 8-core machine, and wrote the chosen sizes into sizes.toml. It took 22 minutes. It ran once more at commit 593f156, whose loop differs only in the words of its page and the escaping of its stars, and gave the same sizes, figures and plots to the last digit, with other seconds. doc/sizing-loop.rst holds that second run's report, every evaluation of every target, and section Pareto table below gives each target's front from the same run. The figures below are that run's. The worst sleep leakage over corners is the ff_100C_1v95 figure of every point, and the delays are each load's worse edge at the worse of -40 C and 100 C at ss_n40C_1v60.

.. list-table:: Seed and sized figures (``make sizing`` started at commit 58b2cc3)
   :header-rows: 1
   :widths: 12 10 10 7 18 18 6 8 6 5

   * - target
     - worst sleep, seed (pA)
     - worst sleep, sized (pA)
     - seed / sized
     - delay at the least, stated and largest load, seed (ns)
     - the same, sized (ns)
     - L (um)
     - area (um2)
     - evaluations, refused by area
     - time (s)
   * - ku_txoe_4
     - 443.8
     - 50.85
     - 8.7
     - 1.476, 12.10, 47.50
     - 1.467, 11.06, 43.05
     - 0.20
     - 54.68
     - 36, 1
     - 402
   * - ku_txoe_8
     - 764.5
     - 102.2
     - 7.5
     - 0.9569, 6.333, 24.25
     - 0.9223, 6.280, 24.13
     - 0.18
     - 69.59
     - 18, 2
     - 216
   * - ku_txoe_16
     - 1406
     - 177.6
     - 7.9
     - 1.077, 3.482, 12.50
     - 0.9086, 3.441, 11.86
     - 0.18
     - 94.45
     - 22, 3
     - 362
   * - ku_rxen_1
     - 121.9
     - 22.91
     - 5.3
     - 0.4193, 0.4677, 1.986
     - 0.4179, 0.4610, 1.960
     - 0.18
     - 29.82
     - 20, 3
     - 122
   * - ku_rxen_2 (reported)
     - 235.1
     - 50.90
     - 4.6
     - 0.3869, 0.4404, 1.117
     - 0.3866, 0.4250, 1.113
     - 0.18
     - 39.77
     - 30, 3
     - 232

Every target lowers its worst sleep leakage at no worse delay at all three loads, so the acceptance holds on 4 of the 4 targets, and ku_rxen_2 meets it too. Every chosen point also meets the sleep rows of all three corners (at ff 100, 200, 400, 30 and 60 pA in the order of the table) inside the area bound. The sized drivers take their predrivers as follows: ku_txoe_8 has nand_n and nor_p at two fingers each, ku_txoe_16 nor_p at two fingers, and ku_txoe_4 keeps the seed's predriver. The output devices are 1.52 and 1.04 (ku_txoe_4), 1.17 and 1.02 (ku_txoe_8) and 1.25 and 1.02 (ku_txoe_16) times the seed's width for the rise and the fall.

Each target is held by one bound at the next L:

- ku_txoe_4 by its least load. At L = 0.25 um its trials reached 48.8 to 49.7 pA, but the rise into 0.5 pF stayed at 1.632 ns or more against the seed's 1.476 ns, and the next width was drawn at 64.62 um2 against the 60 um2 bound.
- ku_txoe_8 by its area bound. Its first trial at L = 0.20 um was drawn at 74.56 um2 against 70 um2.
- ku_txoe_16 by its area bound. At L = 0.20 um it reached 122.4 pA but took 3.788 ns into 5 pF against the seed's 3.482 ns at 94.45 um2, and the next width was drawn at 104.4 um2 against 95 um2.
- ku_rxen_1 and ku_rxen_2 by their area bounds. At L = 0.20 um ku_rxen_1 reached 15.5 to 16.2 pA, with Y's rise into 200 fF at 2.161 ns or more against the seed's 1.986 ns, and the next width needs 34.80 um2 against 30 um2. ku_rxen_2 reached 35.4 pA at L = 0.20 um, 0.3958 ns into 1 fF against the seed's 0.3869 ns, and its next width needs 44.74 um2 against 40 um2.

The committed Liberty of the sized cells holds the seeds' delays over the whole load index, not only at the three loads that the loop judges. doc/liberty-loads.txt is the report of ``make lib-loads BEFORE=d4efc15 AFTER=8bf5753 REPORT=doc/liberty-loads.txt``, which compares each target's worse edge at ss_n40C_1v60 and the stated slew with the seeds' Liberty of commit d4efc15 at every load, and each driver's enable and disable arcs at 0.4 ns. Of the 35 loads of the data arcs, two lie more than 2 % above the seed's:

- ku_txoe_16 at 2 pF, 1.0458 times (1.7545 against 1.6777 ns, the rise). Its enable arc at 2 pF is 1.0445 times the seed's for the same reason. The rise is held at 0.5 and 5 pF, and 2 pF lies where neither the predriver nor the output stage alone binds.
- ku_rxen_2 at 100 fF, 1.0200 times (0.7095 against 0.6956 ns, the rise), just past the 2 %.

The disable arcs of all three drivers are slower than the seeds' at every load, 1.0448 times for ku_txoe_4 (0.4516 against 0.4322 ns) and 1.164 times for ku_txoe_8 and ku_txoe_16 (0.5313 against 0.4566 ns and 0.6197 against 0.5323 ns). When OE falls, the NAND's pull-up lifts PG against the wider output pfet, and in ku_txoe_8 and ku_txoe_16 the enable inverter's pull-up lifts OEB against the NOR's pfets at two fingers. The loop does not judge these arcs. Each of these misses stands on signoff/pending with its figure (kumo-sizing:loads, kumo-sizing:enable and kumo-sizing:disable). The first loop's library (commit 587b0dc) missed on 13 loads of the data arcs, up to 1.43 times at 200 fF for ku_rxen_1 (design review R22).

Before the review's changes (design review P1 to P9) the same loop, with one width factor an edge and two bumps of 3 %, was run once from the seeds with the working tree on commit 587b0dc. It chose 45.3 pA for ku_txoe_4, 307.2 pA for ku_txoe_8 (above its 200 pA row, since no trial at 0.17 um or beyond met the fall into 0.5 pF) and 171.3 pA for ku_txoe_16, and it found no point better than the seed for either receiver. That run's report was not kept in the repository.

The loop's L steps lower the channels' leakage and leave the drain junctions. On ku_txoe_8 as the first loop sized it (L = 0.20 um) at ff_100C_1v95, with A and PAD at 0, the reverse-biased drain junctions give 11.7 of the state's 60.50 pA: the same extracted netlist with every drain and source area and perimeter removed reads 48.76 pA (doc/spec.rst, section Second methods, on the library of commit bfb46c8). Each output finger that the width solver adds brings its drain junction too, so a later loop that steps L further meets this part as a floor.

The seeds keep their place in sizes.toml as [CELL.seed] with the committed figures that their first evaluation reproduced, and the CI run of pytest starts the loop from the seed of ku_rxen_1 against those figures. The run measured 126 evaluations and drew 12 more trials that its area bound refused, in 1334 s of target time, about 10 s an evaluation against the 30 s of the plan's estimate (design review R15), because model loading takes under 1 s here and the five sessions of an evaluation run at once. 92 of its 126 evaluations are infeasible, and doc/sizing-loop.rst gives the reason of each of them and of the 12 refused trials.

Pareto table
~~~~~~~~~~~~

The tables below are doc/sizing-pareto.rst, which ``make sizing`` wrote at commit 593f156 (section Results). Each gives a target's non-dominated points alone, the points that no other measured point beats in worst sleep leakage, delay at the stated load and area at once, sorted by worst sleep leakage. The columns give L, the total width of each width factor's devices, the three figures and the verdict, with the chosen point marked > and the seed in the last row. doc/sizing-loop.rst keeps every evaluation.

The front does not weigh the least and the largest load, so a point on it may miss a delay limit there, and its verdict then names the edge and the load. The chosen point need not stand on the front. ku_rxen_1's chosen point 16 is beaten in all three figures by trials that are slower than the seed into 1 fF or 200 fF.

.. include:: sizing-pareto.rst

The plots show every measured point of a target, filled where it meets every delay limit and the area bound, the front in worst sleep leakage and delay at the stated load as a step line, the seed, the chosen point and the delay limit at the stated load. They are written by the same ``make sizing`` step.

.. figure:: datasheets/ku_txoe_4_pareto.png

   ku_txoe_4 (``make sizing`` at commit 593f156)

.. figure:: datasheets/ku_txoe_8_pareto.png

   ku_txoe_8 (``make sizing`` at commit 593f156)

.. figure:: datasheets/ku_txoe_16_pareto.png

   ku_txoe_16 (``make sizing`` at commit 593f156)

.. figure:: datasheets/ku_rxen_1_pareto.png

   ku_rxen_1 (``make sizing`` at commit 593f156)

.. figure:: datasheets/ku_rxen_2_pareto.png

   ku_rxen_2, reported (``make sizing`` at commit 593f156)

