# kumo

kumo generates I/O slices for SKY130 at 1.8 V: tri-state pad drivers, receivers with enable, a secondary clamp, and the tap, fill and tie slices that complete a row. Every slice is drawn from laygo2 templates (`fet`, `tap` and two vias) placed and routed on laygo2 grids, on one slice template with fixed bands, so a change of size is a change of sizes.toml and never a redraw. The topology of each cell is written once more as a CDL template by hand, apart from the layout code, so LVS compares two independent descriptions.

Today the library holds its ten cells: the four central cells, the pad driver ku_txoe_8, the receiver ku_rxen_1, the secondary clamp ku_clamp_gg and the tap slice ku_tap, with the filler ku_fill, the drive variants ku_txoe_4, ku_txoe_16 and ku_rxen_2, the enable-path inverter ku_inv_4 and the tie cell ku_tiehl. Each has a one-page datasheet in doc/datasheets/ (doc/datasheets.rst). As a study of the templates it also holds the three inverters of the SKY130 inverter (Argon guide), inv(1000, 1600, nf) for nf = 1, 4 and 5. The cells, views and studies still to come are listed in signoff/pending.

## Set-up and use

On a fresh clone, with the tools below on PATH:

```
make library    # every view of every cell under build/ (GDS, CDL, LEF, netlists, Liberty, Verilog) and the routed block
make check      # pytest, make hvtp, signoff run once for each configuration, the datasheets, and the committed pages' rows against them
```

`make library` first makes the virtual environment .venv from pyproject.toml with `python3` (3.11 or newer; `make PYTHON3=...` names another). It characterises the cells with one ngspice session for each cell and corner, one session a core at once (`KUMO_JOBS=N` sets the count). `make views` copies the built CDL, LEF, Liberty and Verilog into the committed folders cdl/, lef/, lib/ and verilog/, and the datasheets of the last `make check` into doc/datasheets/. It is the only step that writes outside build/, and signoff's [[rebuilt]] check fails when a committed view differs from the one just built. .ci/run installs the system packages that it needs and then runs the two commands above as written. It prints the time of each step of the plan's budget table against its budget on two cores (make writes the end of each step into the file that `KUMO_STEPS` names).

## Tools

kumo needs `signoff`, the sign-off command of this machine, with Magic, Netgen, KLayout, ngspice and OpenROAD, and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/kumo.toml` signs off the library and `signoff run signoff/inverter.toml` the inverter study of doc/studies/inverter.rst. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the one list of what is not met or not built yet. `make extract` runs `signoff extract signoff/kumo.toml`, which writes the netlist of each cell with its parasitics into build/extracted, and the characterisation, the benches and the tests simulate that netlist. doc/characterisation.rst describes the Liberty and Verilog views. The rows of the specification (doc/spec.rst) that hold the drivers and receivers are measured by kumo's own benches, `python -m kumo delay|sleep|vtc CELL`, which `signoff run` starts with the Python of .venv in each corner's run folder, so `make library` must have made .venv first. `make block` places and routes the block of doc/block.rst with OpenROAD and streams its GDS with KLayout's Python module (`$PYTHON_EXE`, else `python3`; `make KLAYOUT_PYTHON=...` names another), and `make block-plot` draws it into build/block/final.png. `make bench-char` times the characterisation, `make profile-char` times a ku_txoe_16 session by kind of point, solver and reltol, `make seed-table` prints the seed figures, and `make study-ebufn` compares ku_txoe_8 with the kit's sky130_fd_sc_hd__ebufn_8 (doc/studies/ebufn.rst). `make sizing` runs the sizing loop of doc/sizing.rst, which writes its trials under build/sizing, the chosen sizes into sizes.toml beside each target's seed, every evaluation into doc/sizing-loop.rst, each target's non-dominated points into doc/sizing-pareto.rst and its plot into doc/datasheets/TARGET_pareto.png. None of these is part of CI, where pytest runs the loop on one target at one L with three evaluations. `python -m kumo.char.compare BEFORE AFTER` compares two folders of Liberty files value by value, and `make lib-compare BEFORE=REV AFTER=REV` the committed Liberty of two commits (doc/characterisation.rst, section Run time). `make lib-loads BEFORE=REV AFTER=REV` compares the worse edge of each sizing target's data arc in the committed Liberty of two commits at ss_n40C_1v60 and every load of its table, and fails where the later commit is more than 2 % slower.

Python packages come from PyPI: laygo2 0.6.9, gdspy, gdstk, KLayout's module klayout 0.30.12 (for `make hvtp`), numpy, scipy, PyYAML and matplotlib (laygo2 imports the last two), and pytest with pytest-xdist for the tests. Every package that kumo needs is served.

## Known issues

- tool: the sign-off's drc, abutment and routed checks do not check hvtp.3, hvtp enclosure of a pfet gate by 0.18 um. They run the kit's KLayout deck sky130A_mr.drc, which has hvtp.1 and hvtp.2 only (the command lines in build/signoff/kumo/drc, abutment and routed, of signoff 1.6c), and the kit's Magic rules have hvtp.4 only. `make hvtp` (kumo/hvtp.py) stands in. It checks the rule as the kit's other KLayout deck, sky130A.lydrc, writes it, on every built cell, on every ordered pair of row cells with the right-hand cell in both flips and the pair mirrored above on the shared rail, and on the routed block. `make check` runs it, and any miss fails CI. Its items are named kumo:drc:CELL/hvtp.3, kumo:abutment:PAIR/hvtp.3 and kumo:routed:drc/hvtp.3. The fault hvtp_at_implant of signoff/kumo.toml plants a band that stops 0.13 um past the diffusion and must make it fail.

## Where laygo2 falls back

laygo2 0.6.9 builds every cell (templates, placement on the slice grid, routing and vias on the routing grids), and its gdspy exporter writes the GDS. On this machine the exporter has two faults, so kumo/views/gds.py passes its output through gdstk once:

- It writes laygo2's nm coordinates into a library whose unit is 1 um, so every shape comes out 1000 times too large. gdstk scales the shapes back.
- It writes every pin label on layer 0. gdstk writes the labels on the kit's label purpose of the pin's metal (met1 68/5, met2 69/5) with the pin shape (68/16, 69/16).

`python -m kumo gds CELL` prints this note with every cell it writes.
