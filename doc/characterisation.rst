Characterisation
================

kumo characterises the netlists that ``signoff extract signoff/kumo.toml`` writes into build/extracted (``make extract``), with the kit's libs.tech/combined models, and writes one Liberty file for each corner of the locked limits file. ``make lib`` writes build/lib/kumo__CORNER.lib, ``make verilog`` writes build/verilog/CELL.v from the typical Liberty file, and ``make model-views`` (part of ``make views``) copies both into lib/ and verilog/. Two [[rebuilt]] entries of signoff/kumo.toml hold the committed copies to the built ones, and each [[corner]] of signoff/kumo.toml names its Liberty file in lib/.

Netlists
--------

Every cell with devices is extracted with ``parasitics = "rc"`` (``[library]`` of signoff/kumo.toml), because finding R14 of the design review measured the delay of ku_txoe_8 into 5 pF 14.6 % slower on rc than on c. ku_tap and ku_fill keep ``parasitics = "c"``, since Magic's resistance extraction needs a MOS device, and they have no session anyway. rc extraction succeeded on ku_txoe_8, ku_rxen_1 and ku_clamp_gg. Before a session starts, kumo checks that the netlist holds exactly one ``.subckt`` of the cell, with the port order of the cell's family and an ``.ends``.

Sessions
--------

kumo/char writes one ngspice deck for each cell and corner. The deck holds the models, the extracted cell, an ideal supply and one pulse source for each input. Its control block runs every point of the cell in turn, changing sources and loads with ``alter`` between points, so the models are loaded once. Each point is one transient with one load, and its end time follows its slew and load:

- the input ramp, which lasts the slew index divided by 0.6 (a straight ramp whose 20 % to 80 % time is the index),
- a fixed 3 ns for the predriver,
- five times the load times a drive estimate of the output stage, 20 kohm um over the total width of the output pull-up.

The largest step is 1/1000 of the end time. A point echoes its figures as ``kumo N NAME VALUE``. A session fails with the point's name when ngspice prints an error or a failed measurement, when a point echoes no value, when the echo of the last point is missing, or when an output ends a window more than 5 % of the swing from its rail. ``make lib`` then writes no Liberty file at all.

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
   * - ku_txoe_8
     - PAD, function ``A``, three_state ``!OE``
     - A to PAD combinational (7 by 7, with rise_power and fall_power), OE to PAD three_state_enable and three_state_disable (3 slews by 7 loads), capacitance with the driver off
   * - ku_txoe_8
     - A, OE
     - capacitance
   * - ku_rxen_1
     - Y, function ``PAD & EN``
     - PAD to Y and EN to Y combinational (7 by 7, with rise_power and fall_power)
   * - ku_rxen_1
     - PAD, EN
     - capacitance
   * - ku_clamp_gg
     - PAD (inout)
     - capacitance, cell leakage with PAD floating
   * - ku_tap, ku_fill
     - none
     - area and power pins

Each cell has pg_pin VPWR and VGND, and its area is the width times the height of its LEF, which equals the area that ``signoff``'s lvs check reports.

Enable arcs start from the other rail. A switch holds PAD at that rail until 0.3 ns, opens, and OE rises at 0.5 ns, so the enable arc starts from a pad that floats at the opposite level.

Pin capacitance is the charge that the pin's source delivers on a ramp of 0.2 ns (20 % to 80 %), over the swing, for the rising and the falling edge. The capacitance of PAD on ku_txoe_8 is taken through the closed switch with A and OE low, so the driver is off.

Leakage is the power that VPWR delivers in each input state, from an operating point at gmin = 1e-15, with a ``when`` for each state. cell_leakage_power is the mean of the states. Internal power is the energy that VPWR delivers from the input edge to the end of the window, less the leakage over the window and, on a rising output, less the charge that the load took from VPWR. The leakage is the supply current of an operating point in the state that the window ends in, taken before the transient. The load's charge is its capacitance times the output's change over the window, VPWR C (V_end - V_start), so an output that ends a little short of its rail takes no more off than the supply gave it. Every session runs with reltol at 1e-4, because the internal energy is the small difference between the supply's charge and the load's.

Disable arcs
------------

A disable arc has no 50 % crossing, because PAD keeps its level once both output devices are off. kumo measures it with a 10 kohm resistor from PAD to the opposite rail. The arc's delay is the time from OE at 50 % until PAD has moved 10 % of the swing from the level that the driver held before OE fell. The resistor sags the driven level a little (to about 1.5 V of 1.6 V at ss), so the start level is read from the run, and the table entry is cell_rise for a pad that was low (0 to Z) and cell_fall for a pad that was high (1 to Z). The transitions are 0, as in the kit's own three-state cells, since PAD then floats.

The delay is mostly the RC decay, R C ln(1 / 0.9) = 0.105 R C, which is 21.07 ns at 20 pF, plus the driver's turn-off. tests/test_char.py runs both edges at tt, 0.05 ns and 20 pF on the extracted ku_txoe_8 and holds them within 10 % of that hand figure, and within 1 ns above the exact decay from the driven level that the run found. A stand-in driver that ignores OE must fail with the point's name. ``signoff`` does not simulate disable arcs, so these tests are their only check.

Verilog
-------

verilog/CELL.v models ku_txoe_8 with ``bufif1`` and ku_rxen_1 with ``and``. Each delay of the specify block is a ``specparam`` whose comment names one entry of the typical Liberty file: the library, the output and related pin, the timing type, the table, and the stated slew and load. The delay is taken at 0.4 ns on A, OE and EN, 0.5 ns on PAD, 5 pF on PAD and 10 fF on Y. The OE path of the driver gives the six delays of a three-state path (0 to 1, 1 to 0, 0 to Z, Z to 1, 1 to Z, Z to 0) from the enable and disable entries. tests/test_char.py holds each specparam to its entry, and fails on a missing entry, a changed value, a name that is no specparam, and an entry used on another pin's path.

Agreement with signoff
----------------------

``signoff run signoff/kumo.toml`` simulates the Liberty files again on the same netlists at commit 38b04d7 (``make check``). Its arcs check compared 48 delays and slews, and the largest difference was 0.81 % (the rise slew of A to PAD at ss, 24.43 ns in the table against 24.63 ns). Energy differed by at most 1.6 % and input capacitance lay inside the range that signoff reads over its states. ``signoff`` compares no output's capacitance and does not simulate the clamp against Liberty, so tests/test_char.py holds the PAD capacitance of ku_txoe_8 and of ku_clamp_gg to a small signal at 1 MHz within 20 %, and the clamp's leakage to the current that leaves by VGND within 10 %. The clamp's small-signal test caught a window that ended with the ramp, which halved the clamp's capacitance in the first Liberty files.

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

A driver session holds 136 transients at each corner: 49 of A to PAD (each with both edges), 42 enable, 42 disable and 3 capacitance ramps. The pool's wall time is set by the largest session, one ku_txoe_8 corner of about 66 s, so more than three workers do not shorten it. On the 2 cores that CI is allowed, the same 213 core-seconds take about two minutes.

The budget is the library of ten cells at three corners in 40 core-minutes. The benchmark projects 15.0 core-minutes. It counts each driver as 136 transients at each corner times the measured transient time plus model loading, with the 8-finger time for ku_txoe_4 and the 16-finger time for ku_txoe_16 (8.1 minutes, more than half the total). The receivers and ku_inv_4 are counted as ku_rxen_1's measured sessions, ku_tiehl as model loading alone, and ku_tap and ku_fill as nothing. At the 2 s per 16-finger transient that finding R14 of the design review measured, ku_txoe_16 alone would take 13.6 core-minutes and the library about 20.5, which is still inside the budget, so no table point was trimmed.

Two figures differ from the design review. Model loading takes 0.26 s here, not 10.6 s, because kumo includes the files of the kit's model section directly instead of reading ``sky130.lib.spice`` through ``.lib`` (4.3 s on the same deck). The pad transients take 0.44 s and 1.19 s, against 0.87 s and 2.06 s in the review. Repeated sessions vary by about 0.1 s in model loading and by about 0.02 s in the transients.
