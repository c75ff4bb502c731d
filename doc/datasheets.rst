Datasheets
==========

Every library cell has a one-page datasheet, doc/datasheets/CELL.rst, with a plot CELL.png where the cell has an arc. ``make datasheets`` writes them into build/datasheets with ``python -m kumo.datasheet`` after ``signoff run signoff/kumo.toml``, and ``make views`` copies them into doc/datasheets/. ``make check`` ends with ``make datasheets``.

A page holds:

- the function, and the pins with their direction and capacitance;
- the locked rows of the specification that hold the cell, each with its limit and the worst value that the last sign-off run measured over its corners and temperatures, read from build/signoff/kumo/spec/values.csv, with the commit of that run;
- the Liberty figures at each corner at the stated point of the Verilog specify delays (0.4 ns on A, OE and EN, 0.5 ns on PAD, 5 pF on PAD and 10 fF on Y): delay and transition of both edges of every arc, internal energy, pin capacitance and leakage, each beside the address of its Liberty entry;
- the area, and the width in grid steps;
- the delay of the main arc (A to PAD, PAD to Y or A to Y) against load at the three corners, at the stated input slew.

ku_tap and ku_fill have pins and area only. ku_clamp_gg has its two bench rows and its PAD capacitance.

The worst value of a row is the largest for a row with a maximum and the least for a row with a minimum, such as VIL. ``kumo.limits.worst`` makes this choice, and the sizing loop uses the same function (design review R20). The signoff target of the Makefile writes the commit of the run into build/signoff/kumo.commit before it starts ``signoff run``, and a page names that commit in its first lines, with the command and the inputs that made it.

A page is made after the sign-off run whose values it quotes, so no [[rebuilt]] entry can hold it. tests/test_datasheet.py reads every Liberty figure of each page in doc/datasheets back from lib/ and fails on a figure that differs at the four digits printed, or is missing, and it fails when a library cell has no page. The locked rows of a page are held by ``make check``, which ends with ``make datasheet-rows`` (``python -m kumo.datasheet --hold doc/datasheets --built build/datasheets``): after its own sign-off run it builds every page again and fails where a committed page lacks a row or has one that the new page lacks, or where a row's condition, limit, place or status differs or its worst lies more than 1 % from the new run's. A page made before its cell changed therefore fails in CI, though the run that it names is not repeated. Until commit fd9a3fc nothing held these rows: a copy of the ku_txoe_8 page with txoe8_sleep_ff at 6.334 pA instead of 63.34 pA passed the Liberty test. The plot is written with matplotlib's Agg backend and no date in its metadata, so two runs give the same bytes.
