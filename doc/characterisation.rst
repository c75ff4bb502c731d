Characterisation
================

kumo characterises the netlists that ``signoff extract signoff/kumo.toml`` writes into build/extracted (``make extract``), with the kit's libs.tech/combined models, and writes one Liberty file for each corner of the locked limits file. ``make lib`` writes build/lib/kumo__CORNER.lib, ``make verilog`` writes build/verilog/CELL.v from the typical Liberty file, and ``make model-views`` (part of ``make views``) copies both into lib/ and verilog/. Two [[rebuilt]] entries of signoff/kumo.toml hold the committed copies to the built ones, and each [[corner]] of signoff/kumo.toml names its Liberty file in lib/.

Netlists
--------

Every cell with devices is extracted with ``parasitics = "rc"`` (``[library]`` of signoff/kumo.toml), because finding R14 of the design review measured the delay of ku_txoe_8 into 5 pF 14.6 % slower on rc than on c. ku_tap and ku_fill keep ``parasitics = "c"``, since Magic's resistance extraction needs a MOS device, and they have no session anyway. rc extraction succeeded on ku_txoe_4, ku_txoe_8, ku_txoe_16, ku_rxen_1, ku_rxen_2 and ku_clamp_gg. Before a session starts, kumo checks that the netlist holds exactly one ``.subckt`` of the cell, with the port order of the cell's family and an ``.ends``.

Sessions
--------

kumo/char writes one ngspice deck for each cell and corner. The deck holds the models, the extracted cell, an ideal supply and one pulse source for each input. Its control block runs every point of the cell in turn, changing sources and loads with ``alter`` between points, so the models are loaded once. Each point is one transient with one load, and its end time follows its slew and load:

- the input ramp, which lasts the slew index divided by 0.6 (a straight ramp whose 20 % to 80 % time is the index),
- a fixed 3 ns for the predriver,
- five times the load times a drive estimate of the output stage, 20 kohm um over the total width of the output pull-up.

The largest step is 1/1000 of the end time. A point echoes its figures as ``kumo N NAME VALUE``. A session fails with the point's name when ngspice prints an error or a failed measurement, when a point echoes no value, when the echo of the last point is missing, or when an output ends a window more than 5 % of the swing from its rail. A disable point has further checks (section Disable arcs). ``make lib`` then writes no Liberty file at all.

Sessions run through a ``concurrent.futures`` executor. By default this is a local process pool with one worker a core (``KUMO_JOBS`` sets the count), and each session has its own run folder under build/char and one ngspice thread. ``kumo.char.run(jobs, executor)`` also takes any executor whose ``submit`` returns futures with ``result()``, such as a ``dask.distributed`` client. tests/test_char.py passes an in-process stand-in and gets the same results as the pool for the same jobs.

Tables and conventions
----------------------

Units and thresholds follow the kit's sky130_fd_sc_hd Liberty files. Time is in ns, capacitance in pF, energy in pJ and leakage in nW. Delays are taken at 50 % of the swing and slews from 20 % to 80 %, with ``slew_derate_from_library`` at 1. Every input is a straight ramp.

.. list-table:: Index grids
   :header-rows: 1

   * - axis
     - points
   * - input slew on A, OE and EN (ns)
     - 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.5
   * - input slew on PAD (ns)
     - 0.05, 0.2, 0.5, 1.0, 2.0, 3.5, 5.0
   * - OE slew of the enable and disable tables (ns)
     - 0.05, 0.4, 1.5
   * - load on PAD (pF)
     - 0.5, 1, 2, 5, 10, 15, 20
   * - load on Y (pF)
     - 0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2

The points are denser at the low end, where delay bends against slew and load. A grid that is not strictly rising, or that does not run exactly over its span, is refused.

.. list-table:: Arcs and figures
   :header-rows: 1

   * - cell
     - pin
     - figures
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - PAD, function ``A``, three_state ``!OE``
     - A to PAD combinational (7 by 7, with rise_power and fall_power), OE to PAD three_state_enable and three_state_disable (3 slews by 7 loads), internal power from OE when A and when !A (3 slews by 7 loads), capacitance with the driver off
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - A
     - capacitance, internal power when !OE (7 slews)
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - OE
     - capacitance
   * - ku_rxen_1, ku_rxen_2
     - Y, function ``PAD & EN``
     - PAD to Y and EN to Y combinational (7 by 7, with rise_power and fall_power)
   * - ku_rxen_1, ku_rxen_2
     - PAD, EN
     - capacitance
   * - ku_clamp_gg
     - PAD (inout)
     - capacitance, cell leakage with PAD floating
   * - ku_tap, ku_fill
     - none
     - area and power pins

Each cell has pg_pin VPWR and VGND, and its area is the width times the height of its LEF, which equals the area that ``signoff``'s lvs check reports.

Enable arcs start from the other rail. A switch holds PAD at that rail until 0.3 ns, opens, and OE rises at 0.5 ns, so the enable arc starts from a pad that floats at the opposite level. The same transient then lets OE fall again for the energy of the disable (section Internal power).

Pin capacitance is the charge that the pin's source delivers on a ramp of 0.2 ns (20 % to 80 %), over the swing, for the rising and the falling edge. The capacitance of PAD on ku_txoe_8 is taken through the closed switch with OE low, so the driver is off, once with A low and once with A high, and Liberty takes the state with the larger figure. The two states agree within 0.001 % at every corner (12.4274 fF in both at tt, ``make lib`` at commit 5b2319d), because with OE low the NAND holds PG at VPWR and the NOR holds NG at 0 whatever A is. The small signal at 1 MHz gives 12.2052 fF in both states (``pytest -s tests/test_char.py`` at commit 26436ee).

Leakage is the power that VPWR delivers in each input state, from an operating point at gmin = 1e-15, with a ``when`` for each state. cell_leakage_power is the mean of the states. Internal power is the energy that VPWR delivers from the input edge to the end of the window, less the leakage over the window and, on a rising output, less the charge that the load took from VPWR. The leakage is the supply current of an operating point in the state that the window ends in, taken before the transient. The load's charge is its capacitance times the output's change over the window, VPWR C (V_end - V_start), so an output that ends a little short of its rail takes no more off than the supply gave it. Every session runs with reltol at 1e-4, because the internal energy is the small difference between the supply's charge and the load's.

Internal power
--------------

Every input pin of ku_txoe_8 carries internal power, so that a power tool sees the energy of the enable. The groups take the form of the kit's three-state buffers (sky130_fd_sc_hd__ebufn_8), with two groups from OE on PAD, one for each level of A.

.. list-table:: Internal power of ku_txoe_8
   :header-rows: 1

   * - group
     - rise_power
     - fall_power
     - table
   * - PAD, related_pin A
     - A rises and PAD rises, with OE high
     - A falls and PAD falls, with OE high
     - 7 slews by 7 loads
   * - PAD, related_pin OE, when A
     - OE rises and PAD goes from Z to 1
     - OE falls and PAD goes from 1 to Z
     - 3 slews by 7 loads
   * - PAD, related_pin OE, when !A
     - OE falls and PAD goes from 0 to Z
     - OE rises and PAD goes from Z to 0
     - 3 slews by 7 loads
   * - A, when !OE
     - A rises
     - A falls
     - 7 slews

As for the delays, Z to 1 and 0 to Z count as rises, and Z to 0 and 1 to Z as falls.

The transient of an enable point goes on past the enable. Once PAD has settled, OE falls again, and the window after that edge gives the energy of the disable. Each window subtracts the leakage of the state it ends in (OE high with PAD driven, or OE low with PAD at the rail it was left at), from operating points with PAD held at that rail through the closed switch. No load charge is subtracted in a disable window, where PAD does not move, and a point whose PAD drifts more than 5 % of the swing from its rail by the end of that window is refused. The point of A holds PAD at 0 through the switch and moves A up and down with OE low.

At tt, 0.4 ns and 5 pF (``make lib`` at commit 5b2319d) the enables take 75.52 fJ with A high and 74.43 fJ with A low, and the disables 48.30 fJ from 1 and 24.07 fJ from 0. With OE low, the rising edge of A returns charge to VPWR (-10.03 fJ) and its falling edge takes 11.84 fJ, which leaves 1.8 fJ for a whole cycle of A.

tests/test_char.py compares the group when A with a separate deck (tests/cases/char/txoe_oe_energy.sp). It takes PAD from 0 by an initial condition instead of the switch, raises OE at 0.5 ns and lowers it at 50 ns with a slew of 0.4 ns into 5 pF, and subtracts no leakage, which is below 0.1 % of either figure over its windows. It gives 75.49 fJ for the enable and 48.39 fJ for the disable (``pytest -s tests/test_char.py`` at commit 26436ee), and the test holds the two entries within 5 %. The entries of the other edge and the disable from 0 lie 36 % or more away, so a swapped edge or a factor of 2 fails. The enables with A high and with A low differ by only 1.5 %, and the test cannot tell a swap of those two entries. ``signoff``'s arcs check simulates the group of A again but no group from OE, which leaves this test as their only check.

Disable arcs
------------

A disable arc has no 50 % crossing, because PAD keeps its level once both output devices are off. We measure the release of the driver instead. PAD is held at VPWR/2 by a source through the closed switch, A stands at the level that PAD had, and OE falls. The arc is the time from OE at 50 % until the current that the driver delivers into that source has fallen to 10 % of its value before the edge. Because the source takes the load out of the measurement, each OE slew is one transient, and its figure fills the row of the table at every load, flat as the kit's tables are. The table entry is cell_rise for a pad that was low (0 to Z) and cell_fall for a pad that was high (1 to Z). This is the transition that OpenSTA reads from each table of a three_state_disable group, and the first tables used the same mapping. The transitions are 0, as in the kit's own three-state cells, since PAD then floats.

A disable point fails with its name in three cases:

- the current never falls to 10 % (a driver that never lets go),
- the current before the edge does not flow in the direction of the pad's level (a driver that held nothing),
- the current is back above 10 % at the end of the window (a driver that lets go and takes hold again).

The first tables pulled PAD to the opposite rail through 10 kohm and waited for a swing of 10 %. They measured mostly the decay of the load, which was 21.07 ns of the 22.23 ns of the 1-to-Z arc at 20 pF and tt. The release does not depend on the load. At 0.05 ns it is shorter than the first figures by a factor of 3.3 to 5.0 at 0.5 pF and of 87 to 149 at 20 pF.

.. list-table:: Disable arcs of ku_txoe_8 in ns, by the resistor at 0.05 ns (``make library`` at commit 645f6f4) and by the release at every load (``make lib`` at commit 5b2319d)
   :header-rows: 1

   * - corner
     - edge
     - resistor, 0.5 pF
     - resistor, 5 pF
     - resistor, 20 pF
     - release, 0.05 ns
     - release, 0.4 ns
     - release, 1.5 ns
   * - tt_025C_1v80
     - 0 to Z
     - 0.755
     - 5.576
     - 21.636
     - 0.1690
     - 0.3139
     - 0.5872
   * - tt_025C_1v80
     - 1 to Z
     - 0.764
     - 5.718
     - 22.230
     - 0.1700
     - 0.3309
     - 0.6904
   * - ss_n40C_1v60
     - 0 to Z
     - 0.831
     - 5.652
     - 21.717
     - 0.2492
     - 0.4565
     - 1.0578
   * - ss_n40C_1v60
     - 1 to Z
     - 0.787
     - 5.806
     - 22.549
     - 0.2102
     - 0.4173
     - 1.0369
   * - ff_100C_1v95
     - 0 to Z
     - 0.734
     - 5.558
     - 21.619
     - 0.1455
     - 0.2328
     - 0.3941
   * - ff_100C_1v95
     - 1 to Z
     - 0.777
     - 5.711
     - 22.148
     - 0.1856
     - 0.3018
     - 0.5408

The kit's sky130_fd_sc_hd__ebufn_8, in the kit's tt Liberty (sky130_fd_sc_hd__tt_025C_1v80), gives cell_rise (0 to Z) from 70.5 ps at a TE_B slew of 0.01 ns up to 253.9 ps at 1.5 ns, and cell_fall (1 to Z) of at most 53.2 ps, down to -68.8 ps at 1.5 ns, where its release ends before TE_B reaches 50 %. Each of its rows is flat within 2.6 ps over its loads of 0.010 to 0.391 pF. At its slew of 0.053 ns, next to our 0.05 ns, it gives about 85 ps from 0 and 53 ps from 1. Our release at tt takes 2.0 and 3.2 times as long.

tests/test_char.py checks the release with a second method. A DC sweep of the bare output device, with its w, L and fingers from the committed CDL and VPWR/2 across its channel, gives the gate voltage at which it carries 10 % of its on current (0.7223 V for the pfet and 0.9345 V for the nfet at tt). A separate transient holds PAD at VPWR/2 by a plain source, lets OE fall, and probes the gate node of every finger of the output device (``v(xdut.NODE)``), found by the device lines of the extracted netlist among the pieces of PG and NG. The second figure is the time from OE at 50 % until the last finger's gate reaches that voltage.

.. list-table:: The release at tt against the gate of the output device (``pytest -s tests/test_char.py`` at commit 26436ee)
   :header-rows: 1

   * - OE slew (ns)
     - 0 to Z (ps)
     - NG crossing (ps)
     - 1 to Z (ps)
     - PG crossing (ps)
   * - 0.05
     - 169.0
     - 166.5 (+1.5 %)
     - 170.0
     - 161.6 (+5.2 %)
   * - 0.4
     - 313.9
     - 311.3 (+0.8 %)
     - 330.9
     - 322.2 (+2.7 %)
   * - 1.5
     - 587.2
     - 584.3 (+0.5 %)
     - 690.4
     - 679.2 (+1.7 %)

The test holds both edges within 5 % of their gates at the slowest slew, 1.5 ns, where the two edges differ by 18 %. There the entry of the other edge lies 13.5 % and 18.2 % from each gate, so a swapped edge fails, where a window of 20 % would pass it. At 0.05 ns, where the two edges lie within 0.6 % of each other, no window could catch a swap, and the 1-to-Z release lies 5.2 % from its gate, just outside the window. The test also requires that every row is the same at each load.

Stand-in drivers in tests/cases/char/release check the measurement itself. Their conductance follows OE down to a fixed share of its on value. With 9.5 % the current crosses 10 % at 0.4945 of the OE ramp after its 50 % point, 1.236 ns at 1.5 ns, and the session must give that figure within 1 %. With 10.5 %, and with a driver that ignores OE, the session must fail with the point's name. A driver that lets go while OE passes VPWR/2 and takes hold again as OE reaches 0 is refused. ``signoff`` does not simulate disable arcs, so these tests are their only check.

Verilog
-------

verilog/CELL.v models ku_txoe_8 with ``bufif1`` and ku_rxen_1 with ``and``. Each delay of the specify block is a ``specparam`` whose comment names one entry of the typical Liberty file: the library, the output and related pin, the timing type, the table, and the stated slew and load. The delay is taken at 0.4 ns on A, OE and EN, 0.5 ns on PAD, 5 pF on PAD and 10 fF on Y. The OE path of the driver gives the six delays of a three-state path (0 to 1, 1 to 0, 0 to Z, Z to 1, 1 to Z, Z to 0) from the enable and disable entries. tests/test_char.py holds each specparam to its entry, and fails on a missing entry, a changed value, a name that is no specparam, and an entry used on another pin's path.

Agreement with signoff
----------------------

``signoff run signoff/kumo.toml`` simulates the Liberty files again on the same netlists at commit 38b04d7 (``make check``). Its arcs check compared 48 delays and slews, and the largest difference was 0.81 % (the rise slew of A to PAD at ss, 24.43 ns in the table against 24.63 ns). Energy differed by at most 1.6 % and input capacitance lay inside the range that signoff reads over its states. ``signoff`` compares no output's capacitance and does not simulate the clamp against Liberty, so tests/test_char.py holds the PAD capacitance of ku_txoe_8 and of ku_clamp_gg to a small signal at 1 MHz within 20 %, and the clamp's leakage to the current that leaves by VGND within 10 %. The clamp's small-signal test caught a window that ended with the ramp, which halved the clamp's capacitance in the first Liberty files.

At commit 5b2319d the same run compared 48 delays and slews, and the largest difference was again 0.81 %. It also simulates the internal power of A with OE low, whose two entries nearly cancel over a cycle. Their sum is 1.795 fJ in the table against 1.861 fJ in ngspice at tt, and differs by at most 6.3 % (at ss). It simulates no internal power from OE and no disable arc, which section Internal power and section Disable arcs check.

Seed figures
------------

The table gives the seed figures of the central driver and receiver, as ``make seed-table`` prints them. The three Liberty corners are read from build/lib at the stated slews (0.4 ns on A, 0.5 ns on PAD). The column ss_100C_1v60 comes from one more pair of sessions at ss, 1.6 V and 100 C with the same decks, since no Liberty corner holds it.

.. list-table:: Seed figures (``make seed-table`` at commit c68c0ff)
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_n40C_1v60
     - ff_100C_1v95
     - ss_100C_1v60
   * - A to PAD, rising, into 5 pF (ns)
     - 3.575
     - 6.332
     - 3.116
     - 4.777
   * - A to PAD, falling, into 5 pF (ns)
     - 1.869
     - 2.511
     - 1.587
     - 2.673
   * - PAD to Y, rising, into 10 fF (ns)
     - 0.2296
     - 0.3842
     - 0.1798
     - 0.344
   * - PAD to Y, falling, into 10 fF (ns)
     - 0.2939
     - 0.4642
     - 0.2013
     - 0.3787
   * - PAD capacitance of ku_txoe_8, driver off (pF)
     - 0.01243
     - 0.01297
     - 0.01188
     - 0.01317

The rising edge of the driver is its slow edge at every corner, and it is slower at ss cold (6.33 ns) than at ss hot (4.78 ns), because the hvt pull-up is slower cold. The falling edge is slower hot (2.67 ns against 2.51 ns). The receiver is slower cold on both edges. These figures are the seed's, and the delay bounds of the specification will be taken from them.

Run time
--------

``make bench-char`` times the characterisation of the four central cells at the three corners through the default pool, then single sessions at ss_n40C_1v60. It ran at commit c68c0ff on a machine with 8 cores.

.. list-table:: Benchmark (``make bench-char`` at commit c68c0ff, 8 workers)
   :header-rows: 1

   * - figure
     - value
   * - sessions, and transients in them
     - 9, and 711
   * - wall time of the four central cells at three corners
     - 66.5 s
   * - ngspice time summed over the sessions
     - 212.9 s (3.55 core-minutes)
   * - model loading (ku_txoe_8 at ss, its leakage points only, median of 3)
     - 0.26 s
   * - one rc pad transient at ss on ku_txoe_8 (A to PAD, 5 pF, 0.4 ns, median of 3)
     - 0.44 s
   * - the same on a 16-finger output stage (ku_txoe_8 with nf = 16 on both output devices, rc)
     - 1.19 s
   * - transients of a driver session at each corner
     - 136

At that commit a driver session held 136 transients at each corner: 49 of A to PAD (each with both edges), 42 enable, 42 disable and 3 capacitance ramps. The pool's wall time is set by the largest session, one ku_txoe_8 corner of about 66 s, so more than three workers do not shorten it. On the 2 cores that CI is allowed, the same 213 core-seconds take about two minutes.

The budget is the library of ten cells at three corners in 40 core-minutes. The benchmark projects 15.0 core-minutes. It counts each driver as 136 transients at each corner times the measured transient time plus model loading, with the 8-finger time for ku_txoe_4 and the 16-finger time for ku_txoe_16 (8.1 minutes, more than half the total). The receivers and ku_inv_4 are counted as ku_rxen_1's measured sessions, ku_tiehl as model loading alone, and ku_tap and ku_fill as nothing. At the 2 s per 16-finger transient that finding R14 of the design review measured, ku_txoe_16 alone would take 13.6 core-minutes and the library about 20.5, which is still inside the budget, so no table point was trimmed.

Two figures differ from the design review. Model loading takes 0.26 s here, not 10.6 s, because kumo includes the files of the kit's model section directly instead of reading ``sky130.lib.spice`` through ``.lib`` (4.3 s on the same deck). The pad transients take 0.44 s and 1.19 s, against 0.87 s and 2.06 s in the review. Repeated sessions vary by about 0.1 s in model loading and by about 0.02 s in the transients.

Since the disable arcs measure the release, a driver session holds 108 transients at each corner: 49 of A to PAD, 42 enable points that also take the energy of the disable, 6 disable points, 7 points of A with OE low and 4 capacitance ramps. A disable point ends 3 ns after its ramp, where a point with the resistor ran for more than 100 ns at 20 pF. ``make lib`` with ``KUMO_JOBS=3`` on three cores of a shared machine took 690 s of ngspice for 711 transients at commit 645f6f4, and 469 s for 627 transients at commit 5b2319d.

.ci/run on a clean clone of commit cdc318e, on 2 cores with an empty HOME, characterised the six cells with devices (the three drivers, both receivers and the clamp) in 18 sessions with 1575 transients and 2266 s of ngspice, 37.8 core-minutes. The pool finished in 20.7 minutes. In ``make views`` at the same commit on 8 workers, read from the times of each session's files, the ku_txoe_16 sessions at tt and ss took 549 s and 545 s, ku_txoe_8's about 195 s each, ku_txoe_4's about 100 s, ku_rxen_2's about 52 s and ku_rxen_1's about 20 s. ``make bench-char`` at commit 26436ee, on three cores of the same machine, projects 42.0 core-minutes for the library, just outside the budget of 40. Its pad transients took 1.73 s at ss on ku_txoe_8 and 3.94 s on 16 fingers, four and three times the figures at commit c68c0ff, and model loading 0.49 s. With 136 transients in a driver session, as before the release, the same times would project 52.3 core-minutes. The projection counts every transient of a driver at the time of the pad transient, and the three measured sessions of ku_txoe_8 took 471 s against the 562 s projected for them.

Where a ku_txoe_16 session spends its time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make profile-char`` runs the points of a ku_txoe_16 session at ss_n40C_1v60 in one session for each kind of point, once on ngspice's default Sparse 1.3 solver and once on KLU, and the every fourth A to PAD point at reltol 1e-4 and 1e-3. Each session's time is given less the model loading of a session that holds only the leakage points. It ran at commit 90e01d7 on four cores of an 8-core machine, with two other cores busy.

.. list-table:: A ku_txoe_16 session at ss_n40C_1v60 by kind of point (``make profile-char`` at commit 90e01d7; model loading 0.94 s)
   :header-rows: 1

   * - kind of point
     - points
     - Sparse (s)
     - per point (s)
     - KLU (s)
     - per point (s)
     - Sparse / KLU
   * - A to PAD
     - 49
     - 199.0
     - 4.06
     - 77.3
     - 1.58
     - 2.57
   * - enable (OE rises, then falls)
     - 42
     - 177.4
     - 4.22
     - 67.6
     - 1.61
     - 2.62
   * - disable (release into PAD held at VPWR/2)
     - 6
     - 18.4
     - 3.07
     - 6.4
     - 1.06
     - 2.89
   * - A with OE low (internal power)
     - 7
     - 31.5
     - 4.50
     - 10.8
     - 1.55
     - 2.91
   * - capacitance
     - 4
     - 13.6
     - 3.41
     - 3.8
     - 0.94
     - 3.61
   * - all
     - 108
     - 440.0
     - 4.07
     - 165.9
     - 1.54
     - 2.65

Every kind of point costs about the same, 3 to 4.5 s, because the largest step is a fixed 1/1000 of the end time, so every transient takes at least a thousand steps of the 1201-resistor netlist whatever its window. Model loading is below 1 s, so the session is its transients. On the same sample of 13 A to PAD points, reltol 1e-3 took 46.2 s against 52.0 s at 1e-4, 11 % less, and moved a delay or slew by up to 10.8 ps and an energy by up to 25.2 %. reltol stays at 1e-4. KLU moved no delay or slew of the 49 A to PAD points by more than 0.01 ps and no energy by more than 0.04 %.

The cut
~~~~~~~

Every table point is kept. The transients of a netlist with at least 500 resistors run on KLU (``option klu`` after the leakage points, deck.py's ``KLU_RESISTORS``), which takes ku_txoe_8 (624 resistors) and ku_txoe_16 (1201). Three cuts were tried and only the last was kept:

- The largest step at 1/250 or 1/500 of the end time, on Sparse, cut an A to PAD point by 2 to 3 times, but moved energies by up to 2.3 % from the parent's, and an enable energy of ku_txoe_16 by 2.1 % even at 1/500 with trtol 1. The parent's own enable energy at 1.5 ns and 10 pF lies 1.9 % from a run at reltol 1e-5 with 4000 steps, so no step that is closer to that run holds it within 1 %.
- KLU for every point of every cell moved one energy of ku_txoe_4 (rise_power at ff_100C_1v95, 0.05 ns, 20 pF) from 0.059196 to 0.057948 pJ, 2.1 %, and 17 leakage values at ss_n40C_1v60 and tt_025C_1v80 by 1.3 % to more than 99 %. The leakage figures at ss lay below ngspice's default abstol of 1 pA, and three of them were not converged operating points (section Leakage with the driver off), so they moved with any change of the solver.
- KLU for the transients of ku_txoe_8 and ku_txoe_16 only, with every leakage point on Sparse, left every value within the tolerance. ku_txoe_4 keeps Sparse, where KLU saved a third of its session, and the receivers, where it saved a fifth or nothing.

``python -m kumo.char.compare`` compares two Liberty sets value by value and passes a value within 1 % of the value before, or within 2 ps for a delay or transition where that is larger. A missing table or file on either side, a changed text attribute or a garbled file fails it. doc/liberty-compare.txt is its report of the Liberty of the cut, committed at ca532d0, against lib/ at commit d4efc15, as ``make lib-compare BEFORE=d4efc15 AFTER=ca532d0 REPORT=doc/liberty-compare.txt`` writes it from the committed files.

The cut in CI
~~~~~~~~~~~~~

.ci/run on a clean clone of commit ca532d0, on two cores of an 8-core machine (``taskset -c 4,5``) with an empty HOME, characterised the same six cells in 18 sessions with 1575 transients and 1121 s of ngspice, 18.7 core-minutes, against 2266 s (37.8 core-minutes) at commit cdc318e and 2142 s in ``make library`` at commit d4efc15. Its characterisation step (``make lib verilog``) took 570 s, against 1202 s for the same step at commit d4efc15 on two cores of the same machine.

Leakage with the driver off
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A leakage point takes one operating point with the inputs at their levels. Until the commit that adds ku_inv_4 and ku_tiehl, every three-state output floated there. With OE low, PAD was then held by nothing but the leakage of the two off output devices and gmin, and at ss_n40C_1v60 ngspice's operating point failed. ku_txoe_8 with A = 1 and OE = 0 printed that dynamic gmin stepping, true gmin stepping and source stepping failed, fell back to its transient operating point and read 864 nA, so lib/kumo__ss_n40C_1v60.lib gave 1382.54 nW for ``A&!OE`` against 0.000412 nW for ``!A&!OE``. ku_txoe_4 gave 787 nW and 1206 nW in its two states with OE low. The session did not see it, because ngspice prints these warnings on its error stream, after every echo, and none of them matched an error. The converged states at ss also lay below ngspice's default abstol of 1 pA, and they moved by up to 20 % with the solver.

Now a state that turns a three-state output off holds that output at 0 and then at VPWR through its switch. Each level gives the power that all sources deliver, divided by VPWR, as the sleep bench of the specification counts it, and Liberty takes the larger. A session whose log says that source stepping failed is refused. The states with OE low of a driver therefore give the sleep figure of the specification in that state: tests/test_char.py holds the worse of them for ku_txoe_8 at ss_n40C_1v60 to the sleep bench within 1 %. In a run of the leakage points alone, ku_txoe_8 gave 764.494 pA at ff_100C_1v95 and 12.409 pA at tt_025C_1v80 in its worst state with OE low, against the sleep rows' 764.492 pA and 12.408 pA. With OE high the output is driven and PAD floats as before.

Until commit 3f69eba the leakage points kept ngspice's default abstol of 1 pA, and a held state gave a figure far below the sleep bench's. The closed switch holds PAD through 1 ohm, so the current of the off devices moves PAD's voltage by less than a picovolt, far inside ngspice's voltage tolerance, and the operating point stopped while a current below abstol was still unsolved. ku_txoe_8 with A = 1 and OE = 0 at ss_n40C_1v60 gave 0.0732 pA with PAD held low, where the sleep bench, which drives PAD from a source, gives 0.719 pA; the tests named its miss kumo-char:leakage_ss. A deck of that state with PAD on its own source gave 0.717 to 0.719 pA at abstol 1e-9, 1e-12 and 1e-16 A, and the same deck with PAD behind the switch gave 0.0719 pA at 1e-12 A and 0.719 pA from 1e-14 A down (decks written for this probe and run with ngspice outside the characterisation, on the extracted netlist at ss_n40C_1v60, without the kit's init, at commit 7dd93e1).

Since commit 3f69eba the operating points of a held state run at abstol 1e-16 A, as the sleep bench does, and every other point keeps the default (kumo/char/deck.py, HELD_ABSTOL). A state in which no output is held has no switch in its path, and it keeps the default because at 1e-16 A an earlier trial moved ku_inv_4's state with A low at ss_n40C_1v60 from 0.01137 to 0.005684 pW, against the 0.01097 pW of the arcs check of ``signoff run``, outside its factor of 1.35. Both figures of ku_inv_4 lie at the resolution of the operating point: the extracted netlists carry wires below 1 ohm, and a supply's current comes out in whole binary steps. ku_inv_4's current in that state is one step of 2^-47 A (7.1 fA) at the default abstol and one step of 2^-48 A at 1e-16 A, and ku_txoe_4's held states at tt_025C_1v80 are 63 and 64 steps of 2^-46 A (0.0142 pA). A Liberty leakage figure below about 0.03 pA is therefore that resolution and not a measurement.

doc/liberty-compare-held.txt is the report of ``make lib-compare BEFORE=7dd93e1 AFTER=3f69eba REPORT=doc/liberty-compare-held.txt``. Nine values lie outside the tolerance, all leakage of a driver with OE low and the cell figures that average them: ku_txoe_8 at ss_n40C_1v60 (each OE-low state 0.00011 nW before and 0.00114 nW after) and ku_txoe_4 at ss_n40C_1v60 and tt_025C_1v80 (at tt 0.00058 and 0.00062 nW before, 0.00161 and 0.00164 nW after). ku_txoe_16 leaks above 1 pA in these states at every corner and did not move outside the tolerance; ff_100C_1v95 did not change. Every other value is the same. tests/test_char.py holds each OE-low state of the committed Liberty of the three drivers at each corner to the worse PAD level of the sleep bench, within 1 % or 0.03 pA, whichever is larger (two of ku_txoe_4's steps); on lib/ at commit 7dd93e1 it fails for ku_txoe_8 at ss_n40C_1v60 and for ku_txoe_4 at ss_n40C_1v60 and tt_025C_1v80, and on lib/ at commit 3f69eba it passes at every corner (pytest at 3f69eba).

doc/liberty-compare-leakage.txt is the report of ``python -m kumo.char.compare`` on lib/ at commit ca532d0 against lib/ at commit d6270f3, which holds the change (``make lib-compare BEFORE=ca532d0 AFTER=d6270f3 REPORT=doc/liberty-compare-leakage.txt``). Of the values that both hold, 30 leakage figures lie outside the tolerance: every leakage_power of the drivers with OE low and every cell_leakage_power of the drivers at the three corners, and three states with OE high at ss_n40C_1v60, which lie below ngspice's abstol and moved with the operating points that now come before them. One energy lies outside too, the rise_power of ku_txoe_4 at ss_n40C_1v60, 0.05 ns and 20 pF, 1.05 % lower; section The cut shows that ku_txoe_4's energies into 20 pF move by this much with the history of the session. Every other value lies inside, and the 1254 values of ku_inv_4 and ku_tiehl stand in the new files only.
