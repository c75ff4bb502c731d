Specification
=============

The pad load is 5 pF, which stands for the bond pad, the secondary protection and the package. Drivers are held to their delay from A to PAD into this load. The limits below are the specification's. signoff/kumo.limits.toml carries the same limits as [[spec]] rows, and ``signoff run signoff/kumo.toml`` holds each row at every corner on the extracted netlist of its cell.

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

Benches
-------

Both benches are plain ngspice decks that instantiate ku_clamp_gg by name and feed it from the corner's supply, with VGND through a 0 V source so that its current is measured too.

- benches/clamp_leakage.sp sweeps the pad's DC source over the three points and writes the three source currents of each point into clamp_leakage.dat in the run's folder. It runs with gmin at 1e-15 S, because the default of 1e-12 S across every junction would add about 2 pA to each at 1.95 V. benches/clamp_leakage.py, the bench's post script, reads that file and prints pad_leakage_pA. It exits with an error, and prints no figure, when the file is missing, empty or garbled or when a point is missing.
- benches/clamp_capacitance.sp ramps PAD from 0 to VPWR in 10 ns and integrates the pad source's current over the ramp. ngspice gives the current into the source, so the integral is negative for charge delivered into PAD, and the deck changes its sign. The run ends 1 ns after the ramp, so every measure window lies inside it.

Second methods
--------------

tests/test_clamp_benches.py compares each figure once with a second simulation on the extracted netlist, build/extracted/ku_clamp_gg.spice, which ``make extract`` writes. Without that netlist the comparisons fail and name ``make extract``.

- The capacitance at tt_025C_1v80 is compared with a small-signal run at 1 MHz with PAD biased at VPWR/2, where C = Im(I) / (2 pi f V) for the current I delivered into PAD. The two must agree within 20 %. The ramp averages the junction capacitance over the whole swing, while the small signal sees it at VPWR/2 only, and 20 % still catches a factor of 2.
- The leakage at ff_100C_1v95 with PAD at VPWR is compared with the off current of a bare nfet_01v8 of the clamp's nf, w and L, with its drain at VPWR and its gate, source and body at 0. The two must agree within 25 %. The clamp's current also holds the leakage of its drain junctions, which the bare model device lacks, and 25 % still catches a factor of 2.

Rows to come
------------

The delay, sleep-leakage and area rows of the drivers and receivers come later. signoff/pending lists them.
