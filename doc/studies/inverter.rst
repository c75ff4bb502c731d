Reference inverter
==================

This study compares the reference inverter of CMOS inverter using the skywater sky130 process (design with xschem and simulation with ngspice), section Design the inverter's circuit using xschem, with our extracted inv(1000, 1600, 4). The reference has W_N = 1 um and W_P = 2 um at L = 0.15 um, a pfet-to-nfet width ratio of 2. inv_1000_1600_4 has four fingers of 1 um and 1.6 um, a ratio of 1.6, drawn on the slice template of the SKY130 inverter (Argon guide).

Design of the comparison
------------------------

Each bench holds both inverters, each with its own input and output:

- inv_1000_1600_4 is the cell, which ``signoff`` supplies as its extracted netlist.
- The reference is written inside the deck from the tutorial's numbers. It uses nfet_01v8 and pfet_01v8 with the diffusion areas and perimeters that the tutorial's schematic gives for nf = 1 (ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29 / W).

The benches follow section Simulate the inverter of the tutorial:

- benches/inverter_vtc.sp sweeps the input from 0 to VPWR in 1 mV steps. VSW is the input where the output crosses VPWR/2. VIL and VIH are the inputs where the slope is -1, first and second, and VOH and VOL are the outputs there.
- benches/inverter_tran.sp drives each input with PULSE(0 1.8 0 1ns 1ns 4ns 10ns) and leaves the outputs unloaded. It measures the rise and the fall from 10 % to 90 % on the second period, and the delay from the input's first rise to the output's first fall at 50 %.

Every figure is printed as ``name = number`` for both inverters, in V and ns.

The study keeps the tutorial's 1.8 V and 25 C and changes only the process, so the columns differ by the devices alone. signoff/inverter.toml has the corners tt, ss and ff at 1.8 V and 25 C. The table reports tt and ss, as asked, with ff beside them.

Results
-------

The figures come from ``signoff run signoff/inverter.toml`` at commit d1e762b, which ended SIGNOFF PASS. Each cell gives the reference first and inv_1000_1600_4 second.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - VSW (V)
     - 0.8683 / 0.8566
     - 0.8631 / 0.8540
     - 0.8740 / 0.8589
   * - VIL (V)
     - 0.7410 / 0.7296
     - 0.7580 / 0.7478
     - 0.7231 / 0.7106
   * - VIH (V)
     - 0.9871 / 0.9715
     - 0.9625 / 0.9511
     - 1.012 / 0.9913
   * - VOL (V)
     - 0.0742 / 0.0714
     - 0.0572 / 0.0561
     - 0.0965 / 0.0902
   * - VOH (V)
     - 1.748 / 1.749
     - 1.753 / 1.754
     - 1.744 / 1.746
   * - t_rise (ns)
     - 0.1132 / 0.1092
     - 0.1153 / 0.1126
     - 0.1197 / 0.1153
   * - t_fall (ns)
     - 0.0929 / 0.0903
     - 0.0924 / 0.0889
     - 0.1032 / 0.1001
   * - delay (ns)
     - 0.0264 / 0.0176
     - 0.0431 / 0.0336
     - 0.0149 / 0.0060

The width ratio explains the DC figures. With a ratio of 1.6 instead of 2, the pfet of inv_1000_1600_4 is weaker against its nfet. Its square-law gain ratio kn/kp is 2.62 at tt against 2.07 for the reference, so every threshold of the VTC sits lower: VSW by 12 mV at tt (9 to 15 mV over the three processes), and VIL and VIH by about 10 to 20 mV. VOL and VOH move by a few mV only.

The transient figures are set mostly by the input, whose ramp of 1 ns is long against either inverter's own time constant. The output follows the VTC while the input crosses the region of high gain, so rise and fall last about 0.1 ns. The rise is slower than the fall because each pfet is weaker than its nfet. The layout's parasitics and its fourfold width cancel to first order. inv_1000_1600_4 has about 3.5 times the reference's output capacitance (5.7 to 10 fF with its wiring, against 1.6 to 2.8 fF of the reference's devices) for four times its current. The delay is the difference of two nearly equal times, the input's travel to 50 % and the output's fall to 50 %, so it is small and depends on VSW. The input reaches the lower VSW of inv_1000_1600_4 about 6.5 ps earlier (11.7 mV of the 1.8 V ramp in 1 ns), which accounts for most of the 8.8 ps between the two delays at tt.

Hand figures and the rows
-------------------------

signoff/inverter.toml holds each figure of inv_1000_1600_4 at each process to a hand figure. benches/inverter_hand.py computes the hand figures, and with ``--rows`` it prints the [[spec]] rows. Each row holds one process (``corners``), because the spread over the processes is wider than the tolerance that catches a swapped edge.

- **Switching threshold.** The square law, I = k/2 (VGS - VT)^2, is fitted to each device of the inverter through two points of the kit's models at that process (VGS = 0.8 V and 1.0 V, with VDS at VDD/2). Then VSW = (VDD - VTp + r VTn) / (1 + r), with r = sqrt(kn / kp). At tt this gives VTn = 0.650 V and VTp = 0.611 V, kn = 4.22 mA/V^2 and kp = 1.61 mA/V^2 for inv_1000_1600_4, so VSW = 0.856 V.
- **VIL, VIH, VOL, VOH.** The output at each input in 1 mV steps is the level where the two devices' DC currents from the kit's models are equal. The slope -1 points of that curve give the four figures.
- **Rise, fall and delay.** The output obeys C dV/dt = Ip - In on the tutorial's pulse. Ip and In are the devices' DC currents from the kit's models, interpolated in tables of 20 mV steps. C is the small-signal capacitance of the output of the extracted cell at 1 MHz, read at five output levels with the input low and high and interpolated linearly in the input. Two other forms of C came out further from the simulation and were not kept: C read on a finer grid of input levels, and C with the input's coupling into the output.

.. list-table:: Hand figures of inv_1000_1600_4 (``.venv/bin/python benches/inverter_hand.py`` at commit d1e762b)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - tolerance
   * - VSW (V)
     - 0.8561
     - 0.8527
     - 0.8600
     - 5 %
   * - VIL (V)
     - 0.729
     - 0.744
     - 0.714
     - 5 %
   * - VIH (V)
     - 0.971
     - 0.948
     - 0.992
     - 5 %
   * - VOL (V)
     - 0.0723
     - 0.0594
     - 0.0912
     - 10 %
   * - VOH (V)
     - 1.749
     - 1.757
     - 1.742
     - 5 %
   * - t_rise (ns)
     - 0.1138
     - 0.1172
     - 0.1189
     - 8 %
   * - t_fall (ns)
     - 0.0961
     - 0.0944
     - 0.1046
     - 8 %
   * - delay (ns)
     - 0.0176
     - 0.0325
     - 0.0067
     - 30 %

A row's bounds are its hand figure times (1 - tolerance) and (1 + tolerance). Every tolerance is under one third, so a figure that is doubled or halved falls outside its row. The 8 % of the rise and fall rows is what catches a swapped edge: at each process the rise row's lower bound lies above the fall's hand figure, and the fall row's upper bound below the rise's. The narrowest margin is ff, where the fall row ends at 0.1129 ns and the measured rise is 0.1153 ns. The hand model runs 3 % to 4 % slow on rise and 4 % to 6 % slow on fall. Its delay is within 11 % of the simulation. VOL gets 10 % because its hand figure is 6 % off at ss.

Second method
-------------

tests/test_inverter_study.py compares VSW of the reference at tt three ways. The sweep of benches/inverter_vtc.sp gives 0.8683 V. Fourteen .op runs that bisect the input until the output stands at VPWR/2 give 0.8683 V (within 2 mV is asked). The square law above gives 0.8685 V (within 3 % is asked). The same file holds every row to its hand figure and tolerance, and tests the hand model's parts: the square-law fit, the threshold with the current ratio in both orders, a crossing that never comes and a VTC without gain.
