Design review
=============

The plan of kumo was reviewed before any design work, and Design review of the kumo plan lists ten findings, R1 to R10. The first landing (ku_tap, ku_txoe_8 and the template) was reviewed once more, and the same document, section Review of the first landing, lists six more, R11 to R16. Before the specification was locked and the sizing loop planned in full, one more review worked cases on the committed schematics with the kit's models, and the same document, section Review of the specification and the sizing loop, lists R17 to R21. The review of the sized library adds R22, and section Review of the loop's load range below lists the findings on the loop that answers it. This is the project's own table of them. For each finding it gives the failing case, the severity, the fix and the test or run that covers it. The failing cases and their figures are those of the review. The project has not run them again, except where section What has been run says so.

Most of the parts that carry these tests are not built yet. What is built is the layout of the four central cells, the drive variants ku_txoe_4, ku_txoe_16 and ku_rxen_2 with generators that draw every predriver and receiver device at the loop's L (R9, R16), ku_fill and the three inverters of the study, the build and views structure of the Makefile with its planted stale LEF (R7), the CI script that signs off each configuration once (R8), the site of two grid steps with ku_fill (R11), the LEF whose pins carry their nets' wiring (R12), the clamp's leakage bench (R13), the characterisation with its disable arcs and their second method (R5, R19) and its benchmark (R10, R14), the routed block (R11, R12), and the benches of the specification's rows with their second methods (R1, R2, R18). A finding whose test is not built stands in signoff/pending under the key kumo-review:RN, so it is printed by every CI run and blocks a release until its test lands and passes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 22 8

   * - id
     - finding
     - severity
     - failing case
     - fix
     - test or run that covers it
     - open item
   * - R1
     - The sleep-leakage figure cancels the pull-up's leakage.
     - serious
     - With OE low and PAD at 0, at ff_100C_1v95, a 16 um pfet_01v8_hvt leaks 708 pA from VPWR into the pad's source. The signed sum of the source currents is 0.2 fA, so the worst state reads 52.7 pA (PAD at VPWR), 13 times too low. A sum of magnitudes counts the pfet twice.
     - Sleep leakage is the static power delivered by all sources divided by VPWR, in the worst state (kumo architecture, section Specification).
     - tests/test_spec_benches.py: with PAD at 0, 700 pA that leave VPWR and return into the pad's source give a figure of 700 pA, where the signed sum is 0 and the sum of magnitudes 1400 pA. The extracted ku_txoe_8 is held to the bare off devices of R18 in the same state.
     - none
   * - R2
     - ss at 100 C is not the slow corner for the hvt pull-ups.
     - serious
     - At ss and 1.6 V a 1 um pfet_01v8_hvt gives 52 uA at -40 C and 71 uA at 100 C. The kit's ebufn_8 rises in 3.49 ns cold and in 2.44 ns hot into 0.5 pF. A driver sized at ss_100C_1v60 misses by about 40 % when cold.
     - The Liberty corners are tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95. Delay rows run at ss at both -40 C and 100 C, and the loop takes the worse. The three corners are in signoff/kumo.limits.toml.
     - The delay rows txoe8_delay and rxen1_delay with ``at = {temp = [-40, 100]}`` in signoff/kumo.limits.toml. ``signoff run signoff/kumo.toml`` runs each delay bench at ss_n40C_1v60 at both temperatures and holds the worse to the row (doc/spec.rst, section Measured figures).
     - none
   * - R3
     - The loop aims at the delay bound, while acceptance asks for no worse delay than the seed.
     - serious
     - With a seed of 1.6 ns and a bound of 2.0 ns, the root finder shrinks the width until the delay is 2.0 ns, so every result is slower than its seed and counts as a miss. With the bound equal to the seed, a root within tolerance lands on the slow side about half the time.
     - The bound is the seed's measured delay. The loop's limit is the lesser of the bound and the seed's delay, and the width is rounded to the feasible side and measured again.
     - tests/test_sizing.py: ``test_a_point_just_slower_than_the_seed_is_no_acceptance`` (a point 0.1 ps slower than the seed with a fifth of its leakage is no acceptance) and ``test_three_of_four``; kumo.sizing.search.edge_limit takes the lesser of the bound and the seed's delay, and each L ends on a rounded trial measured again.
     - none
   * - R4
     - The nested search overruns 40 evaluations and can stop with no result.
     - serious
     - brentq on the width inside a bounded minimiser on L needs 106 evaluations for L from 0.15 to 0.5 um. A first probe at L near 7.8 um has no width inside the area bound that meets the delay, and brentq raises.
     - L steps over 0.15, 0.18, 0.20 and 0.25 um. The width comes from delay inversely proportional to width with a secant correction, about three evaluations per L. A missing bracket or a failed run is an infeasible row, never an exception or a zero.
     - tests/test_sizing.py: ``test_l_steps_in_order_with_the_seed_first``, ``test_the_secant_solves_each_edge_to_the_limit`` (a delay twice as steep in L as the estimate), ``test_no_width_inside_the_area_bound_gives_infeasible_rows``, ``test_every_failed_evaluation_is_a_row_with_its_reason`` and ``test_the_budget_of_evaluations_is_kept``; the report of ``make sizing`` counts the evaluations of each target.
     - none
   * - R5
     - Disable arcs cannot be measured by a 50 % crossing, and no check simulates them.
     - serious
     - With A = 1 and PAD high into 5 pF, OE falls. Both output devices turn off and PAD holds its level, so no crossing happens. ``signoff`` needs the arc in Liberty but does not simulate it.
     - The arc is the driver's release. PAD is held at VPWR/2 by a source, and the arc ends when the current that the driver delivers into it has fallen to 10 % of its value before OE falls. It does not depend on the load. It replaces the first fix, a resistor from PAD to the opposite rail, which measured mostly the load's RC decay (21.07 of the 22.23 ns of the 1-to-Z arc at 20 pF and tt). The arc is one of our own checks.
     - tests/test_char.py runs stand-in drivers whose conductance follows OE down to 9.5 % and 10.5 % of its on value. The first must give the hand figure (1.236 ns at a 1.5 ns slew) within 1 %. The second, a driver that ignores OE and a driver that takes hold again must each fail with the point's name. Unit cases refuse a current of the wrong sign before the edge, a current back at 10.1 % when the window ends, and a garbled or missing echo. doc/characterisation.rst, section Disable arcs.
     - none
   * - R6
     - A sizing trial cannot be extracted against the committed schematic.
     - serious
     - ``signoff extract`` first matches the layout against the configuration's CDL. A trial with nf = 7 instead of 8 differs by 12.5 % and is refused. Rewriting the library's own views instead makes CI sign off a trial layout.
     - Trials are written under build/sizing/TARGET/N/ and extracted through signoff/sizing.toml with [vars], with the netlist written to the trial's folder by ``--to``. Only ``make sizing`` writes sizes.toml.
     - tests/test_sizing.py: ``test_the_smoke_run_reproduces_the_seed_and_writes_only_its_work_folder`` runs the loop on ku_rxen_1 at L = 0.18 um with three evaluations through signoff/sizing.toml, and holds the modification times of build/gds, build/cdl, build/lef, build/extracted and build/lib unchanged.
     - none
   * - R7
     - Views rebuilt in place make [[rebuilt]] compare a file with itself.
     - serious
     - ``make lef`` wrote lef/ directly. After ``make sizing`` moves nf from 8 to 10 and only sizes.toml is committed, CI regenerates lef/ in its copy and passes while the repository keeps the old LEF.
     - Every step writes under build/. ``make views`` copies into the committed folders, and [[rebuilt]] pairs each committed folder with its build/ folder. This is in place in the Makefile.
     - ``make views`` is the only step that writes the committed cdl/ and lef/ folders, and signoff/kumo.toml has [[rebuilt]] entries pairing ``cdl/*.cdl`` with ``build/cdl/*.cdl`` and ``lef/*.lef`` with ``build/lef/*.lef``. The [[fault]] stale_lef (tests/cases/faults/stale_lef.patch) plants a committed LEF of ku_tap with an older width, and ``signoff run`` must see rebuilt fail on it.
     - none
   * - R8
     - CI signs off twice, and datasheets run before any bench result exists.
     - serious
     - ``make library`` included the sign-off and ``make check`` ran it again, about 66 to 68 minutes against the 60 allowed. Datasheets read spec/values.csv, which only a sign-off run writes.
     - ``make library`` ends at the block and runs no sign-off. ``make check`` runs pytest, one ``signoff run`` for each configuration, then the datasheets. The block is not built, so ``make library`` ends today at the extraction (``make extract``).
     - .ci/run runs ``make library`` and then ``make check``, which runs pytest and then ``signoff run`` once for each configuration (signoff/kumo.toml and signoff/inverter.toml). The CI log of each landing shows the runs. Datasheets are not built yet, so ``make check`` has no datasheet step. They stand in signoff/pending as kumo-view:datasheets.
     - none
   * - R9
     - The receiver's sizing variables do not reach its sleep leakage.
     - serious
     - A netlist like ku_rxen_1 at ff_100C_1v95 with EN low draws 280 pA, through the output inverter's off pull-up. L of the PAD-gated pair from 0.15 to 0.5 um gives only 278 pA, while L = 0.18 um on the output pull-up alone gives 41 pA.
     - The receiver's variables are w and L of the devices that are off in sleep, the output inverter's pull-up and the EN-gated series nfet. Its delay is from PAD to Y into a stated core load.
     - The rows of ku_rxen_1 and ku_rxen_2 in doc/sizing.rst, section Sizing loop; kumo.sizing.search.VARIABLES steps the output pull-up and the EN-gated nfet, the devices that hold VPWR across them in sleep.
     - none
   * - R10
     - Several loads in one transient cost more than separate runs.
     - minor
     - Seven loads as copies in one transient took 6.6 s, against 4.2 s as separate runs at ss. A fixed 10 ps step took 2.1 s per transient, against 0.6 s with the step tied to the end time.
     - One load per transient, with the step tied to the end time. 0.6 s per pad transient at ss is the benchmark figure.
     - kumo/char runs one load per transient with the largest step at 1/1000 of the end time. ``make bench-char`` measured 0.44 s for a pad transient at ss on ku_txoe_8 (doc/characterisation.rst, section Run time).
     - none

Findings of the first landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 22 8

   * - id
     - finding
     - severity
     - failing case
     - fix
     - test or run that covers it
     - open item
   * - R11
     - A gap of one grid step cannot be filled.
     - serious
     - A placer leaves gaps of whole sites. With a site of 0.43 um, a one-site gap between two slices breaks the straps and notches the n-well and implant bands, and a fill slice of 0.43 um cannot hold the 0.84 um of n-well that nwell.1 asks.
     - ku_site is two grid steps (0.86 um), every row slice is a whole number of sites (``kumo.tech.slice.row_steps``, and ``Slice`` refuses an odd number of steps), and ku_fill is one site with the template's bands and straps (doc/slice_template.rst, sections Height and grid and Fill slice). ku_txoe_8 grew from 21 to 22 grid steps.
     - The abutment check of ``signoff run signoff/kumo.toml``, which puts ku_fill beside every row cell in every flip, and tests/test_device_sizes.py, which builds a tap and a fill slice of 3 grid steps and expects both refused. The routed block kumo_bank (doc/block.rst) fills every gap of its five rows with ku_fill, and the check routed passes its DRC and LVS.
     - none
   * - R12
     - The pins' own met2 wiring stands in the LEF as a blockage.
     - serious
     - kumo/views/lef.py wrote every unlabelled shape as OBS, so the met2 that carries A and OE of ku_txoe_8 to their gates covered each pin. A via1 fitted on 0.11 um of A's 0.97 um and on no met1 track. In ten cells on two rows OpenROAD reached A and OE 24 times of 24 only by wrong-way met1 stubs.
     - Every shape connected to a port's net through mcon and via1 goes into that port's PIN on every metal, and each net's shapes are merged for each layer. Every signal pin offers at least two on-track via1 access points at every L of the loop (doc/slice_template.rst, section Routing tracks and access points).
     - tests/test_access.py counts the access points of every signal pin of every row cell at L = 0.15, 0.18, 0.20 and 0.25 um of its cell's variable devices, and tests/test_lef.py holds the merged and connected PINs. The lef check of ``signoff run signoff/kumo.toml`` passes on the new LEF. In the routed block kumo_bank (doc/block.rst) the router reaches every pin. A and OE of all four drivers are reached by a via2 on their met2 wiring (6) or a met2 wire (2), and never by a wrong-way met1 stub.
     - none
   * - R13
     - The clamp's leakage figure has no sign, and either reading breaks the row.
     - serious
     - The pad source's current is -5.5 pA at PAD = 0 and +38 pA at PAD = VPWR (ff, 100 C, a 4 um by 0.5 um pair). Taken point by point, the good clamp passes a lone max only by being negative, which fails. Taken as the largest signed value, a clamp whose nfet gate is tied to PAD gives -0.79 mA at ss and the row passes.
     - The figure is the largest magnitude of the DC current of any source (pad, VPWR, VGND) at PAD = 0, VPWR/2 and VPWR, given as fractions of the corner's supply (doc/spec.rst).
     - tests/test_clamp_benches.py, with currents of both signs on each source in turn and with a clamp whose nfet or pfet gate is tied to PAD, and the [[fault]] clamp_gate_to_pad of signoff/kumo.toml, which the spec row clamp_leakage must catch.
     - none
   * - R14
     - Characterisation on rc netlists does not fit its budget.
     - serious
     - At ss a pad transient on an rc netlist takes 0.29 s (4 fingers), 0.87 s (ku_txoe_8) and 2.06 s (16 fingers) against the 0.6 s budgeted, and each session spends 10.6 s loading models, so the drivers alone need 42.8 core-minutes against 40 for the library. rc moves the delay by 14.6 %, so it stays.
     - The A to PAD tables are 7 by 7 and the enable and disable tables 7 loads by 3 slews, about 133 transients a corner. The benchmark measures the largest driver, and table points are trimmed before rc is.
     - ``make bench-char`` measured 0.44 s (ku_txoe_8) and 1.19 s (16 fingers) for a pad transient at ss on rc, 0.26 s of model loading a session, and projects 15.0 core-minutes for ten cells at three corners (doc/characterisation.rst, section Run time). Every cell with devices is extracted with rc. With the drive variants, .ci/run on a clean clone of commit cdc318e on 2 cores characterised the six cells with devices in 2266 s of ngspice (37.8 core-minutes, 20.7 minutes on 2 cores), inside the 40 core-minutes. No table point is trimmed yet, and ku_inv_4 and ku_tiehl are still to come.
     - none
   * - R15
     - One sizing evaluation takes about 30 s, not 20 s.
     - minor
     - Four sessions of 10.6 s model loading on 2 cores are 21 s before extraction and transients.
     - The plan states 30 s an evaluation and a CI smoke run of about 90 s.
     - The report of ``make sizing`` gives each evaluation's time, and doc/sizing.rst, section Sizing loop, the count and time of each target's evaluations.
     - none
   * - R16
     - The predriver leaks in every sleep state.
     - serious
     - With OE low the enable inverter's nfet, the NAND's OE-gated nfet and the NOR's OEB-gated pfet are off at L = 0.15 um whatever A and PAD are, so the worst state cannot fall below their sum by sizing the output stage alone.
     - The loop's variables include the predriver's devices that are off in sleep.
     - kumo.sizing.search.VARIABLES steps the enable inverter's nfet, the NAND's nfets and the NOR's pfets of the drivers with the output devices; ``test_each_l_applies_to_every_device_off_in_sleep``.
     - none

Findings of the review of the specification and the sizing loop
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 22 8

   * - id
     - finding
     - severity
     - failing case
     - fix
     - test or run that covers it
     - open item
   * - R17
     - The loop steps one device's L and solves one width, so it cannot reach the ff rows.
     - serious
     - ku_txoe_8 with only the output nfet at 0.25 um moves its worst state to PAD at 0, at 683 pA, where the pull-up at L = 0.15 um alone leaks 566 pA, 3.4 times the 200 pA row and only 11 % below the seed. The receiver's worst edge (Y falling, 0.464 ns) is driven by pad_p and out_n, which were no variables.
     - Each L step applies at once to every device that is off in sleep, and each edge's width is solved against that edge's own delay at its worse temperature, with the devices that drive it (kumo architecture, section Sizing loop).
     - tests/test_sizing.py: ``test_each_l_applies_to_every_device_off_in_sleep`` and ``test_the_binding_edge_changes_between_l_steps`` (the rise binds at 0.15 um and the fall from 0.18 um on); each edge is solved with its own devices.
     - none
   * - R18
     - The second method of the sleep figure leaves out the predriver.
     - serious
     - On the seed at ff, A = 0 and PAD = 0, the state reads 682.7 pA against 566.1 pA for the bare output pfet alone (17 % low). With every device at 0.18 um but the predriver at 0.15 um it is 182 against 66 pA. No tolerance then catches both a factor of 2 and the swapped PAD state (765 against 683 pA).
     - The hand figure is the sum of the bare off currents of every device with the full VPWR across it in that state (the output pfet, the enable inverter's nfet and the NOR's OEB-gated pfet), held within 5 %.
     - tests/test_spec_benches.py simulates the three devices of the committed CDL alone at ff_100C_1v95 (566.1, 38.5 and 70.8 pA, 675.4 pA in all) and holds the extracted ku_txoe_8 in that state (691.8 pA) within 5 % of their sum. The same test requires that the output pfet alone and the state with PAD at VPWR (764.5 pA) both lie outside the 5 %, so a missing predriver or a swapped PAD level fails. On the sized cell (off devices at L = 0.2 um) the three channels give 47.91 pA against 60.50 pA, 21 % low: the reverse-biased drain junctions, which were 2 % of the seed's figure, are a fifth of the sized cell's. The hand figure now gives each device the drain area and perimeter of the extraction and adds the NAND's PG junction (59.09 pA, 2.3 % low), and ``test_sleep_leakage_without_the_junctions_misses_the_cell`` requires that the channels alone lie outside the 5 %.
     - none
   * - R19
     - The disable arc's second method passes a swapped edge.
     - serious
     - At ss with PAD held at VPWR/2, the current falls to 10 % after 169 and 153 ps, and the gate nets cross their thresholds after 197 and 159 ps. Swapped, the 0-to-Z arc reads 169 against 159 ps (6 %), inside a 20 % window, while the right 1-to-Z figure lies 16 to 19 % from its crossing.
     - The second figure is the time at which the output device's gate net reaches the voltage where the bare output device at VDS = VPWR/2 carries 10 % of its on current, held within 5 % at tt at the slowest OE slew (1.5 ns).
     - tests/test_char.py sweeps the bare output pfet and nfet of the committed CDL at VDS = VPWR/2 (10 % of the on current at 0.7223 V and 0.9345 V of gate at tt). It probes the gate node of every output finger, found by its device lines in the extracted netlist, and holds the committed disable entries at tt and 1.5 ns to the last finger's crossing within 5 % (587.2 against 584.3 ps from 0, 690.4 against 679.2 ps from 1). The entry of the other edge must lie outside the 5 % (18.2 % and 13.5 % away), so a swapped edge fails. At 0.05 ns the two edges lie within 0.6 % of each other, and no window can tell a swap there.
     - none
   * - R20
     - The worst over corners is taken as the largest value, also for a row with a minimum.
     - serious
     - rxen1_vil has a minimum of 0.35. VIL is 0.443 at tt, 0.416 at ss and 0.459 at ff. A datasheet that quotes the largest prints 0.459 where the worst is 0.416, and nothing fails.
     - The worst is chosen by the row's bound, in one function that the loop and the datasheets share. The fault leakage_minimum is planted there.
     - tests/test_limits.py holds ``kumo.limits.worst``, the one function that takes the worst, to the largest value of a row with a maximum and the least of a row with a minimum, in every order of three unequal values, R20's VIL case among them (0.443, 0.416 and 0.459 give 0.416 at ss). tests/test_datasheet.py (``test_a_min_row_quotes_its_least_value``) holds a datasheet to quote that least value. The fault leakage_minimum is built with the sizing loop.
     - kumo-fault:leakage_minimum
   * - R21
     - A loop whose every evaluation fails still passes CI.
     - serious
     - If ``signoff extract`` refused every trial (an LVS mismatch at odd nf, or Magic failing under an empty HOME), the smoke run would write three infeasible rows and pass, and ``make sizing`` would end on the seeds with four printed misses and exit 0.
     - Every target's first evaluation is its seed, which must reproduce the committed Liberty delay within 2 % and the seed's sleep figures within 5 %. ``make sizing`` exits non-zero when the seed's evaluation fails or when no evaluation succeeds.
     - tests/test_sizing.py: ``test_seed_check_passes_its_own_figures_and_fails_past_each_share`` (a delay 2.1 % off and a sleep figure 5.1 % off), ``test_every_extraction_failing_makes_the_loop_fail`` (exit 1), and the smoke run, whose first evaluation is the seed held to the committed Liberty.
     - none
   * - R22
     - The loop holds delay at the stated load only.
     - serious
     - Against the seeds' Liberty at commit d4efc15, at ss_n40C_1v60 and the stated slew, the sized library of commit 587b0dc gives a worse edge of 1.15, 1.33, 1.39 and 1.43 times the seed's for ku_rxen_1 at 20, 50, 100 and 200 fF, 1.25 and 1.07 times for ku_txoe_8 at 0.5 and 1 pF, 1.13 times for ku_txoe_4 at 0.5 pF and 1.07 times for ku_txoe_16 at 1 pF (``make lib-loads BEFORE=d4efc15 AFTER=587b0dc``). The review quoted 1.07 for ku_txoe_16 at its least load. Its least load, 0.5 pF, gives 0.98, and the 1.07 stands at 1 pF.
     - Every trial is timed into the least, the stated and the largest load of its Liberty load index, at ss_n40C_1v60 at -40 C and 100 C, in one ngspice session for each temperature, and meets the delay only where its worse edge at each of them is no slower than the seed's there, and at the stated load no slower than the row either. Each factor is solved against its binding load, and the acceptance of a target asks for no worse delay at all three loads.
     - tests/test_sizing.py: ``test_a_trial_slower_than_the_seed_at_one_load_only_is_infeasible`` (1.001 times the seed's worse edge at only the largest and at only the least load, and equal delays that pass), ``test_limits_are_the_seeds_worse_edge_at_each_load_and_the_row_at_the_stated_one``, ``test_the_binding_load_changes_between_l_steps`` and ``test_a_trial_not_timed_into_a_judged_load_is_refused``. tests/test_spec_benches.py: ``test_the_sweep_times_each_load_as_the_liberty_does`` holds the deck of three loads to the deck of one load and to the committed Liberty at 1 fF and 200 fF. ``make lib-loads`` compares the committed Liberty with the seeds' at every load (section What has been run).
     - kumo-sizing:loads:ku_txoe_16, kumo-sizing:loads:ku_rxen_2

Review of the loop's load range
-------------------------------

Before the loop was built to hold the load range, one reviewer was given the requirements and the changed plan of the loop, in which each driver edge gains its predriver (the NAND's nfets for the rise, the NOR's pfets for the fall) as a second width factor solved against the least load. The reviewer ran 24 trials of ku_txoe_8 through the loop's own evaluation and the enable and disable decks on seven netlists, with the seed's delays at ss_n40C_1v60 as the limits (0.957, 6.333 and 24.25 ns at 0.5, 5 and 20 pF). The plan was changed for each finding before the loop was run. P9 was found on the loop's own run before the review's changes.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 22 8

   * - id
     - finding
     - severity
     - failing case
     - fix
     - test or run that covers it
     - open item
   * - P1
     - Solving an output factor against the seed's worse edge narrows the other edge's output device.
     - serious
     - The fall's limit at 5 pF and 20 pF is the seed's rise (6.333 and 24.25 ns), about twice the seed's own fall. At L = 0.15 um the secant took out_n from 8 um to 2.9 um, the fall at 5 pF to 6.00 ns (2.2 times the seed's) and the fall into 0.5 pF to 1.016 to 1.058 ns, and the step ended at 916.1 pA against the seed's 764.5 pA. From L = 0.18 um the worst sleep state has PAD at 0, where out_p leaks, so a narrower out_n buys nothing there.
     - No width factor falls below its value at the last accepted point, the seed's at the first L. L steps at or below the seed's L are skipped, since they can only widen the seed.
     - ``test_the_secant_solves_the_binding_edge_to_the_limit_and_narrows_no_factor``: no trial of the model has a factor below 1, and the binding edge is solved within 5 % of its limit.
     - none
   * - P2
     - A predriver of two fingers costs four grid steps, and solving it after the output devices pushes the cell over its area bound.
     - serious
     - At L = 0.18 um ku_txoe_8 with its predriver doubled meets every load at 69.59 um2 only with out_p at 1.7 um by 9 fingers. With the predriver held, out_p must reach about 15.5 um to meet 5 pF, and the margin's tenth finger gives 74.6 um2.
     - The predrivers are sized first, with the output devices at the last accepted point's factors, and the output devices after. A trial whose drawn area lies above the bound is neither extracted nor simulated, and does not count against the budget of 40 evaluations (a target stops after 80 trials in all). The review's third fix, the widest w at the current nf where a new finger breaks the bound, is not built.
     - ``test_a_driver_answers_the_least_load_with_its_predriver_and_the_largest_with_its_output_device`` and ``test_trials_refused_by_their_drawn_area_do_not_use_the_budget``.
     - the widest-w fallback is not built
   * - P3
     - Drawing a width with the fewest fingers puts a predriver into narrow fingers, which leak much more.
     - serious
     - At ff_100C_1v95 a pfet_01v8_hvt of L = 0.15 um leaks 229.6 pA at w = 0.965 um and 66.5 pA at 1.7 um. At L = 0.18 um, 1.07 times the seed's predriver drawn as 0.54 um by 2 and 0.86 um by 2 took ku_txoe_8 from 98.4 to 211.1 pA, above the 200 pA row.
     - A predriver takes rungs: the seed, one finger at the band's edge, then two and three fingers at the seed's w. Its fingers are never narrower than the seed's.
     - ``test_a_predriver_is_never_drawn_in_fingers_narrower_than_the_seeds`` (1.5 times nor_p is drawn as two fingers of 1.6 um, and the rungs of nand_n are 1, 1.06, 2 and 3).
     - none
   * - P4
     - The budget of 40 evaluations runs out before L = 0.18 um.
     - serious
     - scipy's secant with maxiter = 3 measures four new points, so one L could take 20 evaluations with four factors. The old loop spent 6 to 10 evaluations on each L, and 8 of ku_txoe_8's 40 trials lay above the area bound.
     - The L steps at or below the seed's are skipped, the predrivers climb rungs instead of a secant, and trials refused by their drawn area are not counted (P2). No cap for each L is set.
     - ``test_l_steps_in_order_with_the_seed_first`` and ``test_trials_refused_by_their_drawn_area_do_not_use_the_budget``; the loop's report gives each target's evaluations (section What has been run).
     - none
   * - P5
     - The predriver's estimate and its secant are poorly posed.
     - minor
     - Delay into 0.5 pF moved as the predriver's width to the power 0.13 to 0.39, and inside one finger it moved by noise (nor_p at 1.5, 1.545 and 1.455 um gave 1.016, 1.010 and 1.023 ns).
     - The predriver climbs its rungs only while the least load binds its edge harder than the output's loads do, and a rung that does not speed the least load by 1 % is given back.
     - ``test_a_rung_that_does_not_speed_the_least_load_is_given_back``.
     - none
   * - P6
     - The plan's evidence misnamed the devices that grew.
     - minor
     - At L = 0.20 um the old loop reached 94 um2 because out_p grew from 9 to 21 fingers, while out_n went from 6.33 to 8.16 um. At L = 0.17 um its trials 15 to 17 missed on the rise, not the fall.
     - doc/sizing.rst gives the measured cases as they are.
     - none
     - none
   * - P7
     - The disable arc gets slower and nothing judges it.
     - minor
     - On the reviewer's deck the worse edge of the disable arc is 0.457 ns for the seed and 0.530 ns with ku_txoe_8's predriver doubled, since a wider nor_p loads OEB. The enable arcs did not get slower.
     - ``make lib-loads`` compares the enable and disable arcs of every driver with the seeds' too. The loop does not judge them.
     - doc/liberty-loads.txt (section What has been run)
     - kumo-sizing:disable:ku_txoe_4, :ku_txoe_8, :ku_txoe_16 and kumo-sizing:enable:ku_txoe_16
   * - P8
     - Nothing tests the driver's two factors.
     - minor
     - CI runs the loop on ku_rxen_1 alone, and no unit case covered the solve order, a least-load miss or the finger rungs.
     - Unit cases on a model of a driver with a predriver delay.
     - ``test_a_driver_answers_the_least_load_with_its_predriver_and_the_largest_with_its_output_device``, ``test_a_rung_that_does_not_speed_the_least_load_is_given_back``, ``test_each_width_factor_scales_its_own_devices`` and ``test_a_predriver_is_never_drawn_in_fingers_narrower_than_the_seeds``.
     - none
   * - P9
     - Two bumps of 3 % leave a trial just short of its limit.
     - minor
     - On the loop's run before these changes, ku_rxen_1 at L = 0.16 um ended 0.36 % above the seed's fall into 1 fF (0.4208 against 0.4193 ns) after its two bumps, each of which bought 0.8 %, and its L step was lost.
     - A trial that misses grows its output factor by a secant step from its last two trials to just inside the limit, at least 3 % and at most 50 %, up to four times.
     - ``test_a_missing_output_grows_by_a_secant_step_inside_its_bounds``.
     - none

What has been run
-----------------

At the commit that adds ku_txoe_8, ``make library`` followed by these two runs was made on a clean build folder:

- ``signoff run signoff/kumo.toml`` judges ku_tap and ku_txoe_8. Its lock, drc, abutment, lvs, pex, lef, original, rebuilt and faults checks pass, and rebuilt passes on both [[rebuilt]] entries of R7. The run ends SIGNOFF OPEN, with routed, logic, liberty and arcs open on signoff/pending.
- ``signoff run signoff/inverter.toml`` judges the three inverters. Its lock, drc, lvs, pex and rebuilt checks pass, and rebuilt compares ``cdl/inv_*.cdl`` with ``build/cdl/inv_*.cdl``. The run ends SIGNOFF OPEN, with spec open on signoff/pending.

The stale LEF of R7 is planted by the [[fault]] stale_lef of signoff/kumo.toml, and ``signoff run signoff/kumo.toml --only faults,rebuilt`` reported it caught by rebuilt on lef/ku_tap.lef. For R8, .ci/run was run on a clean clone of the commit that added ku_txoe_8, with an empty HOME. Its log shows pytest, then one ``signoff run`` of signoff/kumo.toml and one of signoff/inverter.toml, each ending SIGNOFF OPEN, and the script exited 0. At the commit that lands ku_rxen_1, ku_clamp_gg and ku_fill, .ci/run was run on a clean clone with an empty HOME. It ran ``make library`` and ``make check`` as the README gives them, and exited 0:

- ``signoff run signoff/kumo.toml`` judges ku_tap, ku_fill, ku_txoe_8, ku_rxen_1 and ku_clamp_gg. Its drc, abutment, lvs, pex, lef, original, rebuilt, spec and faults checks pass, and the run ends SIGNOFF OPEN, with routed, logic, liberty and arcs open on signoff/pending. The abutment check puts ku_fill beside every row cell in every flip (R11). The faults stale_lef, split_gate_cut and clamp_gate_to_pad are caught by rebuilt, lvs and spec:clamp_leakage (R13).
- pytest runs tests/test_access.py (R12) and tests/test_clamp_benches.py (R13) with the rest of the suite.

At the commit that adds the characterisation, ``make library`` characterised ku_txoe_8, ku_rxen_1 and ku_clamp_gg on their rc netlists at the three corners, and ``signoff run signoff/kumo.toml`` passed logic, liberty and arcs on them. The fault a_oe_swapped was caught by logic. pytest ran tests/test_char.py, which then held the disable arcs to the RC hand figure of the resistor method (R5). ``make bench-char`` was run once outside CI, and its figures stand in doc/characterisation.rst (R10, R14).

At the commit that adds the routed block, ``make block`` placed and routed kumo_bank, and ``signoff run signoff/kumo.toml --only routed`` passed it. The block fills every gap with ku_fill (R11), and the router reaches A and OE of ku_txoe_8 without a wrong-way met1 stub (R12). The exact failing case of R11, a one-site gap between two slices, depends on where the placer puts the cells and was not forced. The failing case of R13 is the reduction's own test, with currents of both signs and with either gate tied to PAD. The failing case of R5, a disable arc without a resistor, was not run as such. Its stand-in was a driver that never lets go of PAD, which must fail. At the merge that repairs the three-state arcs (7bd3884), the release into PAD held at VPWR/2 replaced the resistor. Its stand-ins are the drivers of R5's row, and R19's test runs on the extracted ku_txoe_8. R19's own case at ss (169 and 153 ps) was not run again, and our release at ss and 0.05 ns is 249 and 210 ps. The benchmark measured its own transient and loading times, and it did not run the review's cases of R10 (seven loads in one transient, a fixed 10 ps step) again. At commit 6a320aa, which adds the benches of the specification's rows, ``signoff run signoff/kumo.toml`` held ku_txoe_8 and ku_rxen_1 to their locked rows and ended SIGNOFF OPEN with only spec open, on the ff sleep rows and the rows of the cells not drawn yet. Its delay rows ran at ss_n40C_1v60 at both temperatures (R2). The driver's rising edge took 6.332 ns at -40 C and 4.777 ns at 100 C, and its falling edge 2.511 ns and 2.673 ns (doc/characterisation.rst, section Seed figures), so neither temperature alone gives the slow corner of both edges. tests/test_spec_benches.py runs R1's unit case and R18's comparison. R18's failing case was run on the seed at ff_100C_1v95: the bare output pfet alone gives 566.1 pA against 691.8 pA for the state with A and PAD at 0 (18 % low), and the state with PAD at VPWR gives 764.5 pA. R18's second case, with every device at 0.18 um but the predriver, was not run. The driver's generator could not draw it at that commit, and it can since ku_txoe_4, ku_txoe_16 and ku_rxen_2 were added. R1's own case, a 16 um pull-up whose signed sum reads 13 times low, was not run as such. Its stand-in is the unit case with 700 pA that leave VPWR and return into the pad's source.

R20's failing case was run as a unit case at the commit that adds the datasheets: tests/test_limits.py gives ``worst`` the three VIL values of rxen1_vil in every order, and the datasheet test puts them through a page. With ``worst`` patched in a working copy to take the minimum for every row (the patch was not kept), 12 of the 106 tests of tests/test_limits.py and tests/test_datasheet.py failed.

At commit d8e410e, which adds the sizing loop, ``make sizing`` ran on the five drivers and receivers (doc/sizing.rst, section Results), and ``signoff run signoff/kumo.toml`` at commit acab3f6 held the sized cells to every row and ended SIGNOFF PASS, with the fault leakage_minimum caught by tests/test_sizing.py (R20). The loop's limit was the seed's delay wherever it lay below the bound, and every chosen point is at or below its seed's delay (R3). It took 23 to 37 evaluations a target, 5 to 12 for each L with the seed counted at 0.15 um, and 108 of its 145 trials stand as infeasible rows with their reason (R4). Its trials were written and extracted under build/sizing through signoff/sizing.toml (R6). The receivers' sleep figures fell 7.8 and 6.5 times with the pull-up and the EN-gated nfet at 0.20 and 0.18 um (R9), and the drivers' 8.2 to 12.5 times with the predriver's devices that are off in sleep stepped together with the output stage (R16, R17). Each evaluation took 6 to 19 s, printed with its row (R15). Every seed reproduced its committed figures before its target went on (R21).

The review's own failing cases of R3, R4, R9, R15 to R17 and R21 were not run as such; their stand-ins are the unit cases of tests/test_sizing.py named in the table and the loop's run above. R6's failing case, a trial refused against the library's committed schematic, was not run; the smoke run extracts through signoff/sizing.toml instead.

At commit 58b2cc3, which builds the loop of R22 with the fixes of P1 to P9, ``make sizing`` ran from the seeds with eight workers (doc/sizing.rst, section Results). It ran again at commit 593f156 with the same sizes and figures. Every target and ku_rxen_2 was accepted with no slower delay than its seed at the least, the stated and the largest load, at 50.85, 102.2, 177.6, 22.91 and 50.90 pA worst sleep. ku_txoe_8 took its predriver to two fingers at L = 0.18 um (P2, P3), and each target's next L was refused by its drawn area without a simulation (P2, P4). The same loop before the review's fixes, run once with the working tree on commit 587b0dc, chose 307.2 pA for ku_txoe_8, above its 200 pA row, and found no point for either receiver, ku_rxen_1 at L = 0.16 um missing the seed's fall into 1 fF by 0.36 % after its two bumps (P9). ``signoff run signoff/kumo.toml`` at commit 8bf5753, on the sized cells, met all 31 rows of the 1.8 V library and caught its five faults, and ended SIGNOFF OPEN with only the next release's rows open. ``make lib-loads BEFORE=d4efc15 AFTER=8bf5753`` (doc/liberty-loads.txt) finds two loads of the data arcs more than 2 % slower than the seeds' (ku_txoe_16 at 2 pF, 1.046 times, and ku_rxen_2 at 100 fF, 1.020 times), where the first loop's library had 13, and the disable arcs of the three drivers 1.045 to 1.164 times the seeds' (P7). These misses stand on signoff/pending with their figures. The review's own trials of P1 to P8 were not run again.

