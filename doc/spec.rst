Specification
=============

The pad load is 5 pF, which stands for the bond pad, the secondary protection and the package. Drivers are held to their delay from A to PAD into this load, receivers to their delay from PAD to Y into a core load, and both to their sleep leakage and their area. The limits below are the specification's. The locked file signoff/kumo.limits.toml carries each of them once as a [[spec]] row, and ``signoff run signoff/kumo.toml`` holds every row at its corners on the extracted netlist of its cell. Only the specification changes a limit.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 20

   * - corner
     - process
     - VPWR
     - temperature
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
   * - ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 C
   * - ff_100C_1v95
     - ff
     - 1.95 V
     - 100 C

A delay row runs at ss_n40C_1v60 at both -40 C and 100 C (``at = {temp = [-40, 100]}``) and is held at the worse of the two. At ss and 1.6 V the hvt pull-up is slower cold and the nfet slower hot, so neither temperature alone is the slow corner (design review R2). A sleep-leakage row runs at its own corner only, and the other rows at every corner.

Drivers and receivers
---------------------

.. list-table:: Figures
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - delay, driver (``txoeN_delay.delay_ns``)
     - From A to PAD into 5 pF, 50 % to 50 %, the worse of the rising and the falling edge. A is a straight ramp of 0.4 ns from 20 % to 80 %, and OE is high.
   * - delay, receiver (``rxenN_delay.delay_ns``)
     - From PAD to Y into N times 10 fF, measured the same way, with a PAD slew of 0.5 ns and EN high.
   * - sleep leakage, driver (``txoeN_sleep.sleep_leakage_pA``)
     - OE low, with A at 0 or VPWR and PAD held at 0 or VPWR by a source. The static power that all sources deliver, divided by VPWR, in the worst of the four states.
   * - sleep leakage, receiver (``rxenN_sleep.sleep_leakage_pA``)
     - EN low, with PAD held at 0, VPWR/2 or VPWR. The same definition, in the worst of the three states.
   * - input levels (``rxenN_vtc.vil_frac``, ``vih_frac``)
     - EN high, PAD swept from 0 to VPWR. VIL and VIH are the PAD levels where dY/dPAD is 1, next below and next above the level where Y crosses VPWR/2, as fractions of VPWR.
   * - area (``CELL.area_um2``)
     - The cell's bounding box, as the lvs check of ``signoff`` reports it.

The sleep figure counts every source's power, so a current that leaves VPWR through the off pull-up and returns into the pad's source at 0 V counts once. A signed sum of the source currents would cancel it, and a sum of magnitudes would count it twice (design review R1).

The limits follow four rules:

- The delay bound of a target is its seed's measured delay with 2 % for the bench's own step and thresholds, so meeting it means no worse delay than the seed.
- The sleep-leakage limits scale with the drive N. For a driver they are 25 N pA at ff_100C_1v95, 2 N pA at tt_025C_1v80 and 0.4 N pA at ss_n40C_1v60, and for a receiver 30 N, 2 N and 0.5 N pA. The ff limit is the standby budget.
- The area bound leaves about a quarter more grid steps than the seed, in whole sites of two grid steps. A grid step is 0.43 um and a slice is 5.78 um tall.
- A bound that was locked before its cell was drawn is tightened to these rules once the drawn seed is measured, and it is never eased.
- VIL must be at least 0.35 and VIH at most 0.65 of VPWR at every corner, the window of JEDEC JESD8-7 for 1.8 V, so that every level that the standard calls low or high is read so.

.. list-table:: Rows
   :header-rows: 1
   :widths: 20 14 14 24 28

   * - row
     - cell
     - limit
     - corners
     - rule
   * - txoe8_delay
     - ku_txoe_8
     - at most 6.45 ns
     - ss_n40C_1v60 at -40 and 100 C
     - seed 6.33 ns with 2 %
   * - txoe8_sleep_ff, _tt, _ss
     - ku_txoe_8
     - at most 200, 16 and 3.2 pA
     - ff_100C_1v95, tt_025C_1v80, ss_n40C_1v60
     - 25 N, 2 N and 0.4 N pA
   * - txoe8_area
     - ku_txoe_8
     - at most 70 um2
     - every corner
     - 28 grid steps
   * - txoe4_delay
     - ku_txoe_4
     - at most 12.35 ns
     - ss_n40C_1v60 at -40 and 100 C
     - a seed sizing of 12.10 ns (four output fingers, the predriver of ku_txoe_8) with 2 %
   * - txoe4_sleep_ff, _tt, _ss
     - ku_txoe_4
     - at most 100, 8 and 1.6 pA
     - ff_100C_1v95, tt_025C_1v80, ss_n40C_1v60
     - 25 N, 2 N and 0.4 N pA
   * - txoe4_area
     - ku_txoe_4
     - at most 60 um2
     - every corner
     - 24 grid steps
   * - txoe16_delay
     - ku_txoe_16
     - at most 3.55 ns
     - ss_n40C_1v60 at -40 and 100 C
     - a seed sizing of 3.48 ns (sixteen output fingers, the predriver of ku_txoe_8) with 2 %
   * - txoe16_sleep_ff, _tt, _ss
     - ku_txoe_16
     - at most 400, 32 and 6.4 pA
     - ff_100C_1v95, tt_025C_1v80, ss_n40C_1v60
     - 25 N, 2 N and 0.4 N pA
   * - txoe16_area
     - ku_txoe_16
     - at most 95 um2
     - every corner
     - 38 grid steps
   * - rxen1_delay
     - ku_rxen_1
     - at most 0.475 ns
     - ss_n40C_1v60 at -40 and 100 C
     - seed 0.464 ns with 2 %
   * - rxen1_sleep_ff, _tt, _ss
     - ku_rxen_1
     - at most 30, 2 and 0.5 pA
     - ff_100C_1v95, tt_025C_1v80, ss_n40C_1v60
     - 30 N, 2 N and 0.5 N pA
   * - rxen1_area
     - ku_rxen_1
     - at most 30 um2
     - every corner
     - 12 grid steps
   * - rxen1_vil, rxen1_vih
     - ku_rxen_1
     - at least 0.35, at most 0.65
     - every corner
     - JEDEC JESD8-7
   * - rxen2_delay
     - ku_rxen_2
     - at most 0.449 ns
     - ss_n40C_1v60 at -40 and 100 C
     - drawn seed 0.4404 ns with 2 %
   * - rxen2_sleep_ff, _tt, _ss
     - ku_rxen_2
     - at most 60, 4 and 1.0 pA
     - ff_100C_1v95, tt_025C_1v80, ss_n40C_1v60
     - 30 N, 2 N and 0.5 N pA
   * - rxen2_area
     - ku_rxen_2
     - at most 40 um2
     - every corner
     - 16 grid steps (drawn seed 12)
   * - rxen2_vil, rxen2_vih
     - ku_rxen_2
     - at least 0.35, at most 0.65
     - every corner
     - JEDEC JESD8-7

ku_rxen_2's delay and area rows were first locked before the cell was drawn, from ku_rxen_1's delay into twice the load (at most 0.49 ns and 18 grid steps, 45 um2). The drawn seed gave 0.4404 ns at ss_n40C_1v60 and -40 C and 12 grid steps (29.82 um2) in ``signoff run signoff/kumo.toml`` at commit d4efc15. The old bounds would have let the sizing loop trade 11 % of delay for leakage, which the loop's acceptance (no worse delay than the seed) forbids. By the rules above the rows are now 0.449 ns (the seed with 2 %) and 16 grid steps (40 um2), and no other row changed.

Benches
-------

kumo/spec.py writes the decks of the driver and receiver rows, and the sizing loop will measure its trials with the same decks. Each is a ``command`` bench of signoff/kumo.toml with its ``cell``, ``.venv/bin/python -m kumo delay|sleep|vtc CELL``. It includes the header and the netlist that ``signoff`` names for the corner, runs ngspice with one thread in the run's folder, and prints its figures as ``name = value``.

- The delay deck raises the data input and then lowers it, with the enable high and the load on the output. Each window lasts as long as the characterisation gives the same point (the ramp, 3 ns and five times the load times a drive estimate of the output pull-up), and the largest step is 1/1000 of the run. It prints delay_ns, each edge's delay, and the energy that VPWR delivers for each edge, less the leakage over the window and, on the rising edge, less the load's CV\ :sup:`2`.
- The sleep deck takes an operating point in each state and prints sleep_leakage_pA and each state's figure. It runs with gmin at 1e-15 S and abstol at 1e-16 A, because the figures at ss_n40C_1v60 lie below 1 pA, under ngspice's default absolute tolerance.
- The vtc deck sweeps PAD in steps of 0.5 mV and writes Y against it. kumo reads the curve back and prints vil_frac, vih_frac and the switching point switch_frac.

A bench prints no figure and exits non-zero when ngspice prints an error or a failed measure, when a figure is missing or not a finite number, when the netlist is missing or is not the cell's, when an output ends a window more than 5 % of the swing from its rail, when a delay is not positive, when the worst sleep state is not above zero, and when the transfer curve is garbled or never passes slope 1 on one side. Nothing is written as zero.

Measured figures
----------------

``signoff run signoff/kumo.toml`` measured the seeds of sizes.toml on their rc netlists at commit cdc318e. The table gives each row's figure at every corner and temperature that it runs at, in the order of the limits file. Every row of the five targets and of ku_clamp_gg is met but the five ff sleep rows.

.. list-table:: Seed figures against the rows (``signoff run signoff/kumo.toml`` at commit cdc318e)
   :header-rows: 1
   :widths: 22 24 22 18 12

   * - row
     - where
     - measured
     - limit
     - status
   * - clamp_leakage
     - tt, ss, ff
     - 0.7308, 0.1672, 34.70 pA
     - at most 100 pA
     - met
   * - clamp_capacitance
     - tt, ss, ff
     - 6.296, 6.562, 6.037 fF
     - at most 50 fF
     - met
   * - txoe8_delay
     - ss_n40C_1v60 at -40 C, 100 C
     - 6.333, 4.777 ns
     - at most 6.45 ns
     - met
   * - txoe8_sleep_ff
     - ff_100C_1v95
     - 764.5 pA
     - at most 200 pA
     - missed
   * - txoe8_sleep_tt
     - tt_025C_1v80
     - 12.41 pA
     - at most 16 pA
     - met
   * - txoe8_sleep_ss
     - ss_n40C_1v60
     - 2.280 pA
     - at most 3.2 pA
     - met
   * - txoe8_area
     - bounding box of ku_txoe_8
     - 54.68 um2
     - at most 70 um2
     - met
   * - txoe4_delay
     - ss_n40C_1v60 at -40 C, 100 C
     - 12.10, 9.000 ns
     - at most 12.35 ns
     - met
   * - txoe4_sleep_ff
     - ff_100C_1v95
     - 443.8 pA
     - at most 100 pA
     - missed
   * - txoe4_sleep_tt
     - tt_025C_1v80
     - 6.974 pA
     - at most 8 pA
     - met
   * - txoe4_sleep_ss
     - ss_n40C_1v60
     - 1.265 pA
     - at most 1.6 pA
     - met
   * - txoe4_area
     - bounding box of ku_txoe_4
     - 44.74 um2
     - at most 60 um2
     - met
   * - txoe16_delay
     - ss_n40C_1v60 at -40 C, 100 C
     - 3.482, 2.730 ns
     - at most 3.55 ns
     - met
   * - txoe16_sleep_ff
     - ff_100C_1v95
     - 1406 pA
     - at most 400 pA
     - missed
   * - txoe16_sleep_tt
     - tt_025C_1v80
     - 23.21 pA
     - at most 32 pA
     - met
   * - txoe16_sleep_ss
     - ss_n40C_1v60
     - 4.306 pA
     - at most 6.4 pA
     - met
   * - txoe16_area
     - bounding box of ku_txoe_16
     - 74.56 um2
     - at most 95 um2
     - met
   * - rxen1_delay
     - ss_n40C_1v60 at -40 C, 100 C
     - 0.4677, 0.3826 ns
     - at most 0.475 ns
     - met
   * - rxen1_sleep_ff
     - ff_100C_1v95
     - 121.9 pA
     - at most 30 pA
     - missed
   * - rxen1_sleep_tt
     - tt_025C_1v80
     - 1.461 pA
     - at most 2 pA
     - met
   * - rxen1_sleep_ss
     - ss_n40C_1v60
     - 0.2582 pA
     - at most 0.5 pA
     - met
   * - rxen1_area
     - bounding box of ku_rxen_1
     - 24.85 um2
     - at most 30 um2
     - met
   * - rxen1_vil
     - tt, ss, ff
     - 0.4438, 0.4162, 0.4628
     - at least 0.35
     - met
   * - rxen1_vih
     - tt, ss, ff
     - 0.4578, 0.4224, 0.4961
     - at most 0.65
     - met
   * - rxen2_delay
     - ss_n40C_1v60 at -40 C, 100 C
     - 0.4404, 0.3520 ns
     - at most 0.449 ns
     - met
   * - rxen2_sleep_ff
     - ff_100C_1v95
     - 235.1 pA
     - at most 60 pA
     - missed
   * - rxen2_sleep_tt
     - tt_025C_1v80
     - 2.909 pA
     - at most 4 pA
     - met
   * - rxen2_sleep_ss
     - ss_n40C_1v60
     - 0.5234 pA
     - at most 1 pA
     - met
   * - rxen2_area
     - bounding box of ku_rxen_2
     - 29.82 um2
     - at most 40 um2
     - met
   * - rxen2_vil
     - tt, ss, ff
     - 0.4441, 0.4162, 0.4637
     - at least 0.35
     - met
   * - rxen2_vih
     - tt, ss, ff
     - 0.4581, 0.4224, 0.4973
     - at most 0.65
     - met

Both edges of the driver and the receiver equal the Liberty entries of lib/ at the same point within 0.001 % at every corner, as the functions of tests/test_spec_benches.py printed them at commit 6a320aa, because both decks simulate the same netlist with the same step.

Rows after sizing
-----------------

The seeds missed the five ff sleep rows, with every device at L = 0.15 um, by 3.5 to 4.4 times. ``make sizing`` (doc/sizing.rst, section Sizing loop) chose sizes that meet them at no worse delay than the seed's at the least, the stated and the largest load of each cell's Liberty load index, and sizes.toml holds those sizes with the seeds beside them. ``signoff run signoff/kumo.toml`` at commit 8bf5753, on the sized cells, met all 31 rows of the 1.8 V library and ended SIGNOFF OPEN with only the next release's rows open. The worst value of each row stands on the datasheet of its cell (doc/datasheets/), and the sized figures of the sleep and delay rows are these:

.. list-table:: Sized figures (``signoff run signoff/kumo.toml`` at commit 8bf5753)
   :header-rows: 1
   :widths: 20 24 28 28

   * - cell
     - delay (ns), limit
     - sleep at ff, tt, ss (pA)
     - limits (pA)
   * - ku_txoe_4
     - 11.06, at most 12.35
     - 50.85, 2.702, 0.4075
     - 100, 8, 1.6
   * - ku_txoe_8
     - 6.280, at most 6.45
     - 102.2, 7.672, 1.206
     - 200, 16, 3.2
   * - ku_txoe_16
     - 3.441, at most 3.55
     - 177.6, 14.80, 2.369
     - 400, 32, 6.4
   * - ku_rxen_1
     - 0.4610, at most 0.475
     - 22.91, 0.7057, 0.09320
     - 30, 2, 0.5
   * - ku_rxen_2
     - 0.4250, at most 0.449
     - 50.90, 1.903, 0.2881
     - 60, 4, 1.0

The first loop (commit acab3f6) met the same rows with lower leakage, 35.48, 63.34, 171.1, 15.63 and 36.01 pA at ff in the order of the table, but it held delay at the stated load alone and was up to 1.43 times slower than the seed at other loads (design review R22).

signoff/pending lists every row that is not met, with its figure, and no release is cut while one stands there. At commit 8bf5753 no row of the 1.8 V library stands there. The next release's rows stand there as not built yet (section Next release), and so do the figures of the sized cells that the rows do not hold but the load range and the three-state arcs leave (doc/sizing.rst, section Results).

Secondary clamp
---------------

ku_clamp_gg is a grounded-gate nfet_01v8 (drain on PAD, gate, source and body on VGND) and a pfet_01v8_hvt with its gate, source and body on VPWR (drain on PAD). Both devices are off while PAD stays between the rails. We make no claim of ESD robustness for the clamp, and no row of the specification tests one.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - port
     - direction
     - connects
   * - PAD
     - inout
     - both drains
   * - VPWR
     - inout
     - gate, source and body of the pfet
   * - VGND
     - inout
     - gate, source and body of the nfet

The clamp has two rows, and both must hold at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 40

   * - row
     - figure
     - limit
     - definition
   * - clamp_leakage
     - clamp_leakage.pad_leakage_pA
     - at most 100 pA
     - The largest magnitude of the DC current of any source (the pad's, VPWR and VGND), with PAD held at 0, VPWR/2 and VPWR of the corner's supply.
   * - clamp_capacitance
     - clamp_capacitance.pad_capacitance_fF
     - at most 50 fF
     - The charge delivered into PAD while it ramps from 0 to VPWR in 10 ns, divided by the swing.

The leakage row takes the magnitude of each source's current, never a signed pad current. With PAD at 0 the off pull-up's leakage flows from VPWR into PAD and returns into the pad's source, so the current delivered into PAD is negative there and would meet a lone maximum only by being negative. With PAD at VPWR/2 both devices leak, and their currents partly cancel in the pad's source while VPWR and VGND each carry one of them in full.

Both clamp benches are plain ngspice decks that instantiate ku_clamp_gg by name and feed it from the corner's supply, with VGND through a 0 V source so that its current is measured too.

- benches/clamp_leakage.sp sweeps the pad's DC source over the three points and writes the three source currents of each point into clamp_leakage.dat in the run's folder. It runs with gmin at 1e-15 S, because the default of 1e-12 S across every junction would add about 2 pA to each at 1.95 V. benches/clamp_leakage.py, the bench's post script, reads that file and prints pad_leakage_pA. It exits with an error, and prints no figure, when the file is missing, empty or garbled or when a point is missing.
- benches/clamp_capacitance.sp ramps PAD from 0 to VPWR in 10 ns and integrates the pad source's current over the ramp. ngspice gives the current into the source, so the integral is negative for charge delivered into PAD, and the deck changes its sign. The run ends 1 ns after the ramp, so every measure window lies inside it.

Next release
------------

The next release adds two parts to the 1.8 V library, the Schmitt receiver ku_rxschmitt_1 and the rail clamp ku_clamp_rail, and a third part, the 3.3 V slice set of ku33_txoe_8, ku33_lsbuf_1 and ku33_rxen_1. Their rows were locked before any of these cells was drawn. The schematic probes of kumo architecture, section Next release, set each limit with room for the drawn cell, and every simulated figure quoted beside a limit here is the probes' or the design review's, never a drawn cell's. The rows of the two 1.8 V parts stand at the end of signoff/kumo.limits.toml and use the corners above. The 3.3 V set has its own locked file, signoff/kumo33.limits.toml, with its own three corners. None of the three parts makes an ESD robustness claim.

No cell of the next release is built, and none of these rows has been run. Every row below stands on signoff/pending as "not built yet" until its cell and its bench are built. The rows of signoff/kumo.limits.toml stand there under ``kumo:spec:ROW``. The rows of the 3.3 V set stand under ``kumo33-spec:ROW`` and its cells under ``kumo33-cell:CELL``, and the set's configuration, signoff/kumo33.toml, comes with the set's own work. Every bound here was set before its cell was drawn, so it is tightened to the specification's rules once the drawn seed is measured, and it is never eased.

Schmitt receiver
~~~~~~~~~~~~~~~~

ku_rxschmitt_1 gives Y = PAD & EN with hysteresis. A six-transistor Schmitt stage drives the internal node X, and an inverter drives Y from X. With EN low the path to VGND is cut, so a pad at mid-rail draws no crowbar current. The delay, sleep-leakage and area figures are defined as for ku_rxen_N.

The thresholds have a bench of their own, with EN high. It forces X with a source and sweeps it, while PAD is set so that the cell draws no current from X. VT+ is the largest PAD on this DC curve between its two stable branches and VT- the least, both as fractions of VPWR. The hysteresis is VT+ minus VT-, and a curve with no fold has zero hysteresis.

.. list-table:: Rows of ku_rxschmitt_1
   :header-rows: 1
   :widths: 18 24 14 20 24

   * - row
     - figure
     - limit
     - corners
     - reason
   * - rxschmitt1_vtp
     - rxschmitt1_levels.vtp_frac
     - at most 0.65
     - every corner at -40, 25 and 100 C
     - JEDEC JESD8-7
   * - rxschmitt1_vtm
     - rxschmitt1_levels.vtm_frac
     - at least 0.35
     - every corner at -40, 25 and 100 C
     - JEDEC JESD8-7
   * - rxschmitt1_hyst
     - rxschmitt1_levels.hyst_frac
     - at least 0.18
     - every corner at -40, 25 and 100 C
     - 0.033 under the probe's worst, 0.213 at ff and 100 C
   * - rxschmitt1_delay
     - rxschmitt1_delay.delay_ns
     - at most 0.79 ns
     - ss_n40C_1v60 at -40 and 100 C
     - the probe with room for the drawn cell
   * - rxschmitt1_sleep_ff, _tt
     - rxschmitt1_sleep.sleep_leakage_pA
     - at most 30 and 2 pA
     - ff_100C_1v95, tt_025C_1v80
     - 30 N and 2 N pA
   * - rxschmitt1_sleep_ss
     - rxschmitt1_sleep.sleep_leakage_pA
     - at most 0.7 pA
     - ss_n40C_1v60
     - the junctions' floor
   * - rxschmitt1_area
     - ku_rxschmitt_1.area_um2
     - at most 45 um2
     - every corner
     - 18 grid steps

VT+ and VT- must lie inside the JESD8-7 window that also holds VIL and VIH of ku_rxen_N, so that every level that the standard calls low or high is read so, whichever state the cell holds. The three threshold rows run at every corner at -40, 25 and 100 C, because VT+ peaks at ss and 100 C, away from that corner's own temperature.

The ss sleep row lies above the receiver rule of 0.5 N pA. At ss and -40 C the figure is the leakage of the junctions, which no L lowers, and the probe estimates it at 0.49 pA for the drawn cell. The area bound leaves about a quarter more than the probe's seed of about 14 grid steps.

Rail clamp
~~~~~~~~~~

ku_clamp_rail is an RC-triggered clamp between VPWR and VGND. A fast rising edge of VPWR lifts the trigger node RC, and two inverters then turn on the clamp nfet (nfet_01v8, about 224 fingers of 1.0 um at L = 0.15 um) for about the RC time. At DC and during an ordinary power-up RC stays near VGND and the clamp stays off. Its figures are these:

- Leakage (``railclamp_leakage.leakage_pA``). The static power from VPWR at the corner's supply, divided by VPWR.
- Peak (``railclamp_pulse.peak_v``). The peak of VPWR while 100 mA is driven into it with a 10 ns rise and held for 150 ns, from 0 V, with only the clamp and 100 pF on the rail.
- On time (``railclamp_on.on_time_ns``). The time that the clamp carries more than 1 mA after VPWR is stepped from 0 to the supply in 10 ns.
- Power-up current (``railclamp_powerup.peak_uA``). The peak current from VPWR over ramps from 0 to the supply in 1 us and in 10 us through 1 ohm.

ngspice drops the temperature coefficients of the xhigh_po resistor bodies, so the on-time and power-up benches scale each body by the kit's tc1 and tc2 at the corner's temperature.

.. list-table:: Rows of ku_clamp_rail
   :header-rows: 1
   :widths: 18 24 14 20 24

   * - row
     - figure
     - limit
     - corners
     - reason
   * - railclamp_leakage_ff, _tt, _ss
     - railclamp_leakage.leakage_pA
     - at most 20000, 60 and 2.5 pA
     - ff_100C_1v95, tt_025C_1v80, ss_n40C_1v60
     - the clamp nfet's off current at L = 0.15 um
   * - railclamp_peak
     - railclamp_pulse.peak_v
     - at most 2.7 V
     - tt_025C_1v80, ff_100C_1v95
     - 1.5 times the nominal supply
   * - railclamp_peak_ss
     - railclamp_pulse.peak_v
     - at most 2.7 V
     - ss_n40C_1v60 at -40 and 100 C
     - 1.5 times the nominal supply
   * - railclamp_on_time
     - railclamp_on.on_time_ns
     - from 150 to 280 ns
     - tt_025C_1v80, ff_100C_1v95
     - the pulse's length, and an RC short enough for a 1 us power-up
   * - railclamp_on_time_ss
     - railclamp_on.on_time_ns
     - from 150 to 280 ns
     - ss_n40C_1v60 at -40 and 100 C
     - the pulse's length, and an RC short enough for a 1 us power-up
   * - railclamp_powerup
     - railclamp_powerup.peak_uA
     - at most 10 uA
     - every corner
     - a firing clamp draws 1 mA or more
   * - railclamp_area
     - ku_clamp_rail.area_um2
     - at most 716 um2
     - every corner
     - 288 grid steps

The probe's schematic peaks at 1.98 V at worst (ss, 100 C), and the straps and finger access of a drawn clamp 99 um long add up to 0.57 V there (design review R24). The peak bound covers their sum, and it will be tightened on the drawn seed. The ss row runs at both temperatures because the slow clamp nfet is weakest hot.

The on time's lower bound is the pulse's length, so the clamp holds through the whole pulse, and its upper bound keeps RC short enough for a power-up in 1 us. The ss row runs at both temperatures because the trigger resistance is largest cold and least hot. The power-up bound lies far below the current of a firing clamp, so a clamp that fires on power-up fails it. The area bound leaves about a quarter more than the probe's slice of about 230 grid steps.

The two on-time rows are the library's first rows with both a min and a max. Their worst over corners is the value nearest to either bound, or furthest beyond it. kumo.limits.worst makes this choice, as it takes the largest value for a row with a max and the least for a row with a min, and the datasheets and the sizing loop share it.

3.3 V slice set
~~~~~~~~~~~~~~~

The 3.3 V slices run from VDDIO (3.3 V, the pad side), VCCD (1.8 V, the core side) and VGND, on the thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. Thin-oxide 1.8 V devices appear only inside a 1.8 V region. ku33_lsbuf_1 shifts A from VCCD to Y on VDDIO. ku33_txoe_8 is the tri-state driver, with level shifters on A and OE inside the slice. ku33_rxen_1 is the receiver, with Y = PAD & EN at 1.8 V. A slice is 5.78 um tall, as in the 1.8 V library, and its grid step is 0.78 um, the finger pitch at L = 0.5 um.

In signoff/kumo33.limits.toml ``vdd`` is VDDIO and the parameter ``vccd`` is VCCD.

.. list-table:: Corners of the 3.3 V slice set
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - corner
     - process
     - VDDIO (vdd)
     - VCCD (vccd)
     - temperature
   * - tt_025C_1v80_3v30
     - tt
     - 3.30 V
     - 1.80 V
     - 25 C
   * - ss_n40C_1v60_3v00
     - ss
     - 3.00 V
     - 1.60 V
     - -40 C
   * - ff_100C_1v95_3v60
     - ff
     - 3.60 V
     - 1.95 V
     - 100 C

The figures are those of the 1.8 V library, with these differences:

- A delay is taken from 50 % to 50 % of each side's own supply, the worse edge. The driver's runs from A (1.8 V, 0.4 ns slew) to PAD into 5 pF, the level shifter's from A (1.8 V, 0.4 ns slew) to Y into 15 fF, and the receiver's from PAD (3.3 V swing, 0.5 ns slew) to Y (1.8 V) into 10 fF.
- Sleep and static leakage are the static power that all sources deliver, divided by VDDIO, in the worst state. The driver's states have OE low with A at 0 or VCCD and PAD at 0 or VDDIO, the level shifter's have A at 0 or VCCD, and the receiver's have EN low with PAD at 0, VDDIO/2 or VDDIO.
- The receiver's VIL and VIH are the PAD levels of slope 1 next below and next above its switching point, with EN high, in volts.
- vmax_frac is the stress figure. Over every device of the cell, it is the largest voltage between two terminals of the device in the cell's DC states and transients, divided by that device's limit. The limit is the corner's VCCD for a 1.8 V device, and 5.0 V from gate to channel and 10.5 V from drain to source for a g5v0d10v5 device.

.. list-table:: Rows of the 3.3 V slice set
   :header-rows: 1
   :widths: 18 24 14 20 24

   * - row
     - figure
     - limit
     - corners
     - reason
   * - tx33_delay
     - tx33_delay.delay_ns
     - at most 6.55 ns
     - ss_n40C_1v60_3v00 at -40 and 100 C
     - the probe's 6.40 ns with room for the drawn cell
   * - tx33_sleep_ff, _tt, _ss
     - tx33_sleep.sleep_leakage_pA
     - at most 1000, 10 and 0.5 pA
     - ff_100C_1v95_3v60, tt_025C_1v80_3v30, ss_n40C_1v60_3v00
     - one limit for each corner, the ff limit the standby budget
   * - tx33_area
     - ku33_txoe_8.area_um2
     - at most 442 um2
     - every corner
     - 98 grid steps
   * - tx33_vmax
     - tx33_stress.vmax_frac
     - at most 1.05
     - every corner
     - every device within its limit
   * - ls33_delay
     - ls33_delay.delay_ns
     - at most 1.33 ns
     - ss_n40C_1v60_3v00 at -40 and 100 C
     - the probe's 1.30 ns with room for the drawn cell
   * - ls33_static_ff, _tt, _ss
     - ls33_static.leakage_pA
     - at most 300, 3 and 0.3 pA
     - ff_100C_1v95_3v60, tt_025C_1v80_3v30, ss_n40C_1v60_3v00
     - one limit for each corner
   * - ls33_area
     - ku33_lsbuf_1.area_um2
     - at most 163 um2
     - every corner
     - 36 grid steps
   * - ls33_vmax
     - ls33_stress.vmax_frac
     - at most 1.05
     - every corner
     - every device within its limit
   * - rx33_delay
     - rx33_delay.delay_ns
     - at most 0.75 ns
     - ss_n40C_1v60_3v00 at -40 and 100 C
     - the probe with room for the drawn cell
   * - rx33_sleep_ff, _tt, _ss
     - rx33_sleep.sleep_leakage_pA
     - at most 200, 2 and 0.1 pA
     - ff_100C_1v95_3v60, tt_025C_1v80_3v30, ss_n40C_1v60_3v00
     - one limit for each corner, the ff limit the standby budget
   * - rx33_vil, rx33_vih
     - rx33_vtc.vil_v, rx33_vtc.vih_v
     - at least 0.8 V, at most 2.0 V
     - every corner
     - JEDEC JESD8C, LVCMOS 3.3 V
   * - rx33_area
     - ku33_rxen_1.area_um2
     - at most 226 um2
     - every corner
     - 50 grid steps
   * - rx33_vmax
     - rx33_stress.vmax_frac
     - at most 1.05
     - every corner
     - every device within its limit

The delay rows run at ss_n40C_1v60_3v00 at both -40 C and 100 C, because the thick-oxide driver is slowest hot. The level shifter's load lies above the 14 fF of the driver's predriver. In the probe the thick-oxide nfet leaks 468 pA/um at ff and 100 C at L = 0.5 um, so the driver's nfets that are off in sleep take a longer L. With them at L = 1 um the probe's driver read 782 pA at ff, at the delay quoted above.

The receiver's levels are held to the LVCMOS 3.3 V window of JEDEC JESD8C in volts, as the standard gives it, so that every level that the standard calls low or high is read so. Its first stage is a thick-oxide inverter of PAD on VDDIO, whose output X swings from 0 to VDDIO, and the probe reads VIL and VIH between 1.27 and 1.53 V. A first stage on VCCD would switch at 0.70 to 0.82 V, below the window at three corners (design review R23).

The stress rows stand in for a check that ``signoff`` does not make, since it checks no voltage across a device. A thin device across VDDIO reads 1.8 or more, while a switching node may overshoot VCCD by a few per cent (1.961 V at ff in the probe), which the bound allows. A cell with no 1.8 V device still reports the figure of its thick devices.

Second methods
--------------

tests/test_spec_benches.py compares each kind of figure once with a second method, on the netlists that ``make extract`` writes. Without them the comparisons fail and name ``make extract``.

- Delay. Each edge of ku_txoe_8 and ku_rxen_1 at each corner must equal the entry of the committed Liberty file at the same slew and load within 2 %. The arcs check of ``signoff`` simulates those entries again with its own decks.
- Sleep leakage. With A and PAD at 0 at ff_100C_1v95, three devices of ku_txoe_8 have the full VPWR across their channels: the output pfet, the enable inverter's nfet and the NOR's OEB-gated pfet. Each is simulated alone with the w, L and fingers of the cell's CDL and the drain area and perimeter that the extraction gives its diffusions on the net that sits a full VPWR from its well (PAD, OEB and NG), and the NAND's A-gated nfet adds the junction current of its diffusion on PG, read from its body. The state's figure must lie within 5 % of the sum (design review R18). The test also requires that the output pfet alone and the state with PAD at VPWR lie outside the 5 %, so a figure without the predriver or with the PAD levels swapped fails, and that the channels without their junctions lie outside it too.

  On the seed the junctions were about 2 % of the state's figure. On the sized cell, whose off devices are at L = 0.2 um, the channels leak about twelve times less and the junctions stay, so they are a fifth of it: at ff_100C_1v95 the state reads 60.50 pA, the four devices with their junctions 59.09 pA (36.28, 15.79, 5.12 and 1.90 pA), and the three channels alone 47.91 pA, 21 % low. The same cell with every drain and source area and perimeter removed from its extracted netlist reads 48.76 pA. These figures are from tests/test_spec_benches.py and from a script that calls its functions and prints their results, on the library of commit bfb46c8.
- Input levels. The switching point of ku_rxen_1 at ss_n40C_1v60, found by bisecting operating points to VPWR/65536, must lie between VIL and VIH.

.. list-table:: Second methods (tests/test_spec_benches.py at commit 6a320aa)
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - bench
     - second method
   * - A to PAD rise, ss_n40C_1v60
     - 6.3324 ns
     - 6.3324 ns (Liberty)
   * - A to PAD fall, ss_n40C_1v60
     - 2.5113 ns
     - 2.5113 ns (Liberty)
   * - sleep, A = 0 and PAD = 0, ff_100C_1v95
     - 691.8 pA
     - 675.4 pA (566.1 + 38.5 + 70.8)
   * - switching point, ss_n40C_1v60
     - 0.41940 (between 0.41615 and 0.42235)
     - 0.41940

tests/test_clamp_benches.py compares each figure once with a second simulation on the extracted netlist, build/extracted/ku_clamp_gg.spice, which ``make extract`` writes. Without that netlist the comparisons fail and name ``make extract``.

- The capacitance at tt_025C_1v80 is compared with a small-signal run at 1 MHz with PAD biased at VPWR/2, where C = Im(I) / (2 pi f V) for the current I delivered into PAD. The two must agree within 20 %. The ramp averages the junction capacitance over the whole swing, while the small signal sees it at VPWR/2 only, and 20 % still catches a factor of 2.
- The leakage at ff_100C_1v95 with PAD at VPWR is compared with the off current of a bare nfet_01v8 of the clamp's nf, w and L, with its drain at VPWR and its gate, source and body at 0. The two must agree within 25 %. The clamp's current also holds the leakage of its drain junctions, which the bare model device lacks, and 25 % still catches a factor of 2.

