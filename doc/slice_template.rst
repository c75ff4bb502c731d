Slice template
==============

Every kumo slice is drawn on one template. It fixes the height, the y range of every band, the slice grid and the supply straps, so slices of any width abut and mirror without notches. The stack follows the SKY130 inverter (Argon guide), section Stack the devices, with the gaps that doc/rules.rst derives. The numbers are in nm unless a unit is given, and they come from ``kumo.tech.slice`` unless another source is named. The frame of a slice (bands, tap strips and straps) is drawn by ``Slice.frame`` in ``kumo/cells/slice.py``. The constants of the template are printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo.tech import slice as st
   print(st.HEIGHT, st.TRACKS, st.TRACK, st.GRID_STEP, st.STRAP, st.TAP_HEIGHT, st.TAP_EDGE_OFFSET,
         st.TAP_SIDE_INSET, st.PIN_STRIPE, st.NFET_ANCHOR, st.PFET_ANCHOR, st.RAILS, st.W_MAX)"

Height and grid
---------------

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 24

   * - quantity
     - name in kumo.tech.slice
     - value
     - from
   * - height of every slice
     - ``HEIGHT``
     - 5780
     - 17 met1 tracks (``TRACKS``) of 340 (``TRACK``)
   * - slice grid step, site width
     - ``GRID_STEP``
     - 430
     - finger pitch at L = 0.15 um
   * - supply strap, from its edge
     - ``STRAP``
     - 480
     -
   * - tap strip height
     - ``TAP_HEIGHT``
     - 290
     -
   * - tap strip inset from every edge
     - ``TAP_EDGE_OFFSET``, ``TAP_SIDE_INSET``
     - 180
     - difftap.10
   * - pin stripe width
     - ``PIN_STRIPE``
     - 230
     - ct.1 plus m1.4 on both sides

The height is one value for every slice. The site ku_site is two grid steps (``SITE_STEPS``) by the height, 0.86 um by 5.78 um, and ``python -m kumo site`` writes it to lef/ku_site.lef (through build/lef and ``make views``). Every row slice is a whole number of sites wide (``row_steps``), and ``Slice`` refuses a row slice of an odd number of grid steps.

The site is two grid steps because a placer leaves gaps of whole sites between cells, and every gap must be filled with ku_fill so that the straps and the full-width bands run on. A fill slice needs 840 nm of n-well (nwell.1). With a site of one grid step, a one-site gap of 430 nm could not be filled, and the straps and the n-well and implant bands would break there. This is finding R11 of doc/design_review.rst.

A slice is at least 2 grid steps wide. The n-well band runs across the full width, and nwell.1 needs 840 nm of n-well, which one step of 430 nm does not give. ``Slice`` refuses a narrower slice. The three inverters of the study are not row cells, so they keep the width that their devices need in grid steps.

Bands
-----

From bottom to top the stack is p-tap, nfet band, route band, pfet band and n-tap. The table lists ``BANDS`` in that order. The implant, n-well and hvtp bands and the straps run across the full slice width. The nfet and pfet rows give the diffusion of the largest device that the band takes, and the route band is the space between the li1 ends of the fets. The table is printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo.tech.slice import BANDS
   for key, (y0, y1) in sorted(BANDS.items(), key=lambda item: item[1]): print(key, y0, y1)"

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 10 46

   * - band
     - layer
     - y0
     - y1
     - holds
   * - ``VGND``
     - met1, met2
     - 0
     - 480
     - ground strap
   * - ``psdm_ptap``
     - psdm
     - 0
     - 600
     - implant of the p-tap
   * - ``ptap``
     - tap
     - 180
     - 470
     - p-tap strip
   * - ``nsdm_nfet``
     - nsdm
     - 700
     - 2020
     - implant of the nfets
   * - ``nfet``
     - diff
     - 830
     - 1890
     - nfet diffusion
   * - ``route``
     - li1
     - 1990
     - 3180
     - three li1 rails
   * - ``hvtp``
     - hvtp
     - 2970
     - 5160
     - high-threshold implant of the pull-ups (row slices only)
   * - ``nwell``
     - nwell
     - 2970
     - 5780
     - n-well around the pfets and the n-tap
   * - ``psdm_pfet``
     - psdm
     - 3150
     - 5110
     - implant of the pfets
   * - ``pfet``
     - diff
     - 3280
     - 4980
     - pfet diffusion
   * - ``nsdm_ntap``
     - nsdm
     - 5180
     - 5780
     - implant of the n-tap
   * - ``VPWR``
     - met1, met2
     - 5300
     - 5780
     - supply strap
   * - ``ntap``
     - tap
     - 5310
     - 5600
     - n-tap strip

Anchors and device widths
-------------------------

Every nfet's diffusion ends at ``NFET_ANCHOR`` (1890) towards the route band and grows down from it. Every pfet's diffusion starts at ``PFET_ANCHOR`` (3280) and grows up. A fet of any width therefore leaves the route band unchanged. The largest w per finger that fits the bands is ``W_MAX``:

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - device kind
     - largest w per finger
   * - nfet_01v8
     - 1060
   * - pfet_01v8
     - 1700
   * - pfet_01v8_hvt
     - 1700

A larger drive uses more fingers and a wider slice, never a taller one. ``Slice.fet`` refuses a wider finger, and a device whose diffusion comes closer than 135 nm (half of difftap.3, rounded up) to a side edge.

Route band
----------

The route band holds three li1 rails (``RAILS``) of li.1 width at li.3 spacing. Their centres are 2245, 2585 and 2925. In the inverters the middle rail carries the input, as in the Argon guide, section Connect the gates. The lower rail joins the nfet drains and the upper rail the pfet drains, as in section Connect the output.

Supplies and taps
-----------------

VGND and VPWR are straps on met2 with met1 beneath, 480 nm tall, across the full width and touching the bottom and top edges. Slices therefore tile edge to edge, and rows that meet mirrored merge their straps. Both metals carry the supply's label. Each tap strip reaches its strap through its li1 contact strip, an mcon and a via1, one contact for each grid step at x = 215 plus whole grid steps (``kumo.tech.grids.taps``).

The tap strips are inset by difftap.10 (180 nm) from every edge of the slice, so a lone slice is legal. The n-well then encloses the n-tap by difftap.10 on the three sides that face the slice edges. The implant band replaces the strip's own implant, which would reach past the slice edges. The li1 contact strip of each tap runs across the full width, so the tap contacts sit on it and the strips of abutting slices join.

Tap policy
----------

Every slice with devices carries its p-tap and n-tap rows, so no transistor is farther than its own slice's width from a tap. ku_tap is the tap slice for row ends, and it is the tap that ``signoff`` places beside each cell (``tap = "ku_tap"`` in signoff/kumo.toml). Its LEF class is CORE WELLTAP.

Fill slice
----------

ku_fill is one site wide (0.86 um) and holds the template's bands and straps and nothing else: the implant, n-well and hvtp bands and the met1 and met2 straps, with no tap, contact or device (``Slice.frame(taps=False)``). It closes every gap that a placer leaves, so the straps and the bands of a row run without a break. Its wells are tied by the slices beside it. Its LEF class is CORE SPACER, and its CDL has the two supply ports and no device.

Mirrored rows
-------------

Rows alternate in orientation, so slices meet mirrored at the VGND edge and at the VPWR edge. The template must therefore be clean mirrored at both edges. Near each edge every shape is either a full-width band that merges with its mirror (VGND, psdm_ptap, nwell, nsdm_ntap and VPWR) or keeps its spacing rule to its mirror:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - shape
     - distance to its mirror
     - rule
   * - p-tap and n-tap strips
     - 360
     - difftap.3 (270)
   * - li1 contact strips of the taps
     - 320
     - li.3 (170)
   * - nsdm_nfet
     - 1400
     - nsdm.1 (380)
   * - psdm_pfet
     - 1340
     - psdm.1 (380)
   * - hvtp
     - 1240
     - hvtp.2 (380)

The distances are twice the distance of each shape from its edge in ``BANDS`` and in ``kumo.tech.templates.tap_geometry``. The abutment check of ``signoff run signoff/kumo.toml`` judges every pair of row cells in every flip.

Threshold of the pull-ups
-------------------------

Every row slice draws the hvtp band and uses pfet_01v8_hvt for every pull-up. ``Slice.fet`` refuses pfet_01v8 in a slice with the hvtp band. The three inverters of the study use pfet_01v8 and are not row cells, so they draw no hvtp band.

The hvtp band ends 180 nm above the top of the pfet band (hvtp.3, hvtp enclosure of a pfet gate), 50 nm past the pfet implant, so a pull-up of the largest width that the band takes is enclosed as the rule asks. It starts 310 nm below the pfet band. The sign-off's drc, abutment and routed checks do not check hvtp.3, so ``make hvtp`` checks it on every built cell, on every pair of row cells and on the routed block (README, section Known issues).

Pins
----

Signal pins are labelled on met1 (``PIN_LAYER``). Each pin of the inverters is a stripe 230 nm wide over an mcon on the middle rail, from 2100 to 3070, so it spans the three rails. The supplies are labelled on their straps. The positions below are those of the generated labels, and are printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo.cells import build
   from kumo import sizes
   for name, cell in sizes.load().items(): print(name, [(l.name, l.layer, l.xy) for l in build(name, cell).labels])"

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 20 10 10 20

   * - cell
     - steps
     - width
     - pin
     - x0
     - x1
     - centre
   * - ku_tap
     - 2
     - 860
     - none (VPWR and VGND only)
     -
     -
     -
   * - inv_1000_1600_1
     - 3
     - 1290
     - A
     - 315
     - 545
     - 430 (grid line 1)
   * - inv_1000_1600_1
     - 3
     - 1290
     - Y
     - 950
     - 1180
     - 1065 (off the grid)
   * - inv_1000_1600_4
     - 6
     - 2580
     - A
     - 315
     - 545
     - 430 (grid line 1)
   * - inv_1000_1600_4
     - 6
     - 2580
     - Y
     - 2240
     - 2470
     - 2355 (off the grid)
   * - inv_1000_1600_5
     - 7
     - 3010
     - A
     - 315
     - 545
     - 430 (grid line 1)
   * - inv_1000_1600_5
     - 7
     - 3010
     - Y
     - 2670
     - 2900
     - 2785 (off the grid)

ku_tap has only its supplies. In every inverter A lies on grid line 1. Y lies on the output strap, one li.3 spacing past the end of the input rail, and falls between grid lines. The inverters are not row cells, and a row cell must put every signal pin on a grid line (kumo architecture, section Slice template).

A label marks one shape of a port, and the LEF takes the port's whole net from it. ``python -m kumo lef`` follows the metal from the labelled shape through mcon (li1 to met1) and via1 (met1 to met2), never through licon or poly, and writes every li1, met1 and met2 shape that it reaches into the port's PIN. A signal pin therefore carries its net's inner wiring. A of ku_txoe_8, for example, holds its met2 wire to the NAND and the NOR and the met1 and li1 of their gate contacts. The supply pins hold the tap strips and the source columns on li1 as well as the straps. The shapes of all other nets go into OBS.

On each metal the shapes of a net are merged and written as rectangles that do not overlap, in horizontal or in vertical slabs, whichever gives fewer. Two labels on one net stop the command with an error, whether they share one shape or are joined through a cut.

Stages of shared fingers
------------------------

The predriver of the drivers and every stage of the receivers are drawn as stages of shared fingers (``kumo/cells/stage.py``). A stage holds an nfet in the nfet band and a pfet above it in the pfet band, and each gate finger runs straight through the route band from one device to the other, as in the inverters of the study. The devices of a stage may differ in w, nf and L:

- Both devices take the finger pitch of the longer L, so their columns line up. Each gate lies licon.11 right of its left column, and the device with the shorter L has the wider gap on its right.
- Where the two L differ, a finger is as wide as the longer L in the route band and narrows to the shorter L poly.8 (130 nm) from that device's diffusion, so no wider poly meets the diffusion.
- Where one device has more fingers than the other, its extra fingers run only from its own band to their gate rail.
- Neighbouring fingers on one rail share one poly pad, with a licon on each finger and one npc over the pad. The pad encloses the licons by licon.8 in x and licon.8a in y, as a single finger's pad does, so its edge stays poly.2 from a finger of another net beside it. li1 along the rail joins the pads of one net to the net's pickup.

A stage begins on a grid line. The next stage's column 0 is the first grid line at least 560 nm (``STAGE_GAP``) past the last column, which is twice the 145 nm of diffusion past a column's centre plus difftap.3. A pin on a grid line after a stage lies at least 400 nm (``PIN_CLEAR``) past its last column, which is the met1 of two via1 cuts across their narrow side plus m1.2, so an access via on the pin keeps m1.2 from any via or met1 stripe of that column.

Columns off the slice grid are wired by shapes at their own x. An mcon or a via1 sits on the column at the nfet or pfet contact track (``N_CONTACT``, 1590, or ``P_CONTACT``, 3580), a met1 stripe 230 nm wide runs up or down the column, and met2 200 nm wide runs across on the wiring tracks (``WIRE_TRACKS``: 1590, 2245, 2585, 2925, 3580 and 4100). The mcon of a device column sits 300 nm inside its band, within the li1 of any legal w. These are the widths and ends of the grids ``kumo.tech.grids.m1`` and ``m2``, so on the grid lines the shapes equal the routes of those grids.

The drawn checks of ``signoff run`` (drc, abutment, lvs, lef and original) were run with the generators of commit f9b5446 on 22 variants of the drivers and receivers, in a configuration of their own outside the repository, and they passed. The variants held every device at L = 0.18, 0.20 and 0.25 um, the devices that are off in sleep alone at those L, the devices that are on in sleep alone at 0.25 um, one to five fingers for each device with unequal nf on the two sides of every stage, and the least and the largest w of each band.

Drivers, ku_txoe_N
------------------

A driver fits the template as it stands. Its output stage has split gates, which keep only the two gate rails in the route band, NG on the lower rail and PG on the upper rail, and the output drains go up to met1, as kumo architecture, section Circuits, plans. The predriver is three stages of shared fingers, the enable inverter, the NAND of A and OE and the NOR of A and OEB, left to right from grid line 1.

The nf of a device in sizes.toml is the number of its fingers. The NAND and the NOR have two devices on each side, one for each input, and each of them has nf fingers, so each side of those stages draws 2 nf fingers. The CDL gives every device m = nf. At nf = 1 this is the circuit of the seed, two series devices of one finger each in every stack.

On each side of the NAND and the NOR the fingers run first, second, second, first, first, second, and so on, where the first input is OE in the NAND and A in the NOR. On the series side (the NAND's nfets, the NOR's pfets) column c then carries:

- the supply where c is a multiple of 4, next to fingers of the first input,
- the stack's middle node (NX, PY) on the odd columns, each between one finger of each input,
- the output (PG, NG) where c is 2 more than a multiple of 4, next to fingers of the second input.

The parallel side takes the same order, with the output on the even columns of the NAND's pfets and on the odd columns of the NOR's nfets, and the supply on the others. The first input's fingers have their pads on the lower rail and the second input's on the upper rail, so two neighbouring fingers of different inputs never carry pads on neighbouring rails, whose poly would come closer than poly.2. The enable inverter has every finger on the middle rail, and its odd columns carry OEB.

.. list-table::
   :header-rows: 1
   :widths: 24 16 30 30

   * - stage
     - column 0
     - lower rail, pickup
     - upper rail, pickup
   * - enable inverter
     - grid line 1
     - OE on the middle rail, picked up by the OE pin on column 0
     -
   * - NAND of A and OE
     - 560 nm past the inverter
     - OE, column 0
     - A, column 1
   * - NOR of A and OEB
     - past the A pin
     - A, column 0 (column 1 when nor_p has nf > 1)
     - OEB, column 1 (column 0 when nor_p has nf > 1)
   * - output stage
     - 560 nm past the NOR
     - NG, column 0
     - PG, column 0

The nets are wired as follows:

- OE. The OE pin's stripe on grid line 1 has an mcon on the middle rail and a via1 to met2 along the middle rail, which runs to the NAND's pickup. At each pickup an mcon on the rail, a met1 stripe and a via1 join the rail to its met2.
- A. The A pin lies on the first grid line at least 400 nm past the NAND. Its via1 joins the met2 along the middle rail that runs from the NAND's pickup to the NOR's.
- OEB. Every odd column of the inverter has mcons at both contact tracks and a met1 stripe up to 4100, where met2 runs to the NOR's OEB pickup.
- PG. The NAND's pfet columns have an mcon and a via1 at the pfet contact, and its nfet output columns a met1 stripe up to it. met2 along the pfet contact takes PG to the output stage, where a met1 stripe on its column 0 comes down to the upper rail.
- NG. The NOR's nfet output columns have an mcon and a via1 at the nfet contact, and its pfet output columns a met1 stripe down to it. met2 along the nfet contact takes NG to the output stage, where a met1 stripe on its column 0 goes up to the lower rail.

With nf > 1 a stack has more than one middle column, and the CDL's one middle node joins them. The NAND's middle columns take an mcon and a via1 at the nfet contact and join on met2 along it, which no other net uses in the NAND. The NOR's middle columns take an mcon at the pfet contact, a met1 stripe up to 4100 and a via1, and join on met2 along 4100 right of the end of OEB's met2. A middle column's stripe on column 1 would meet OEB's pickup there, so A and OEB change pickup columns. With one finger for each device no stack has a second middle column, and nothing is added.

The generator draws every device with any nf of at least 1, any w that its band takes and any L from 0.15 um to 0.25 um (``L_MAX`` in ``kumo/cells/txoe.py``), and refuses a longer L. It refuses an nfet that is not nfet_01v8 and a pfet that is not pfet_01v8_hvt. At the seed sizes it draws the predriver of ku_txoe_8 that the earlier generator drew on fixed grid lines, shape for shape.

The slice takes whole sites up to the output stage's column 0, plus the wider of the two output devices, plus 280 nm for the diffusion past the last column and half of difftap.3, or up to half of m1.2 past the PAD bar where that is further. The seed sizes of sizes.toml give these slices and pins:

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 20 10 10 20

   * - cell
     - steps
     - width
     - pin
     - x0
     - x1
     - centre
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - 18, 22, 30
     - 7740, 9460, 12900
     - OE
     - 315
     - 545
     - 430 (grid line 1)
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - 18, 22, 30
     - 7740, 9460, 12900
     - A
     - 2895
     - 3125
     - 3010 (grid line 7)
   * - ku_txoe_4
     - 18
     - 7740
     - PAD
     - 5430
     - 6610
     - a met1 bar on the via1 track (2420 to 2680) over the drain stripes on grid lines 13 and 15
   * - ku_txoe_8
     - 22
     - 9460
     - PAD
     - 5430
     - 8330
     - a met1 bar on the via1 track over the drain stripes on grid lines 13, 15, 17 and 19
   * - ku_txoe_16
     - 30
     - 12900
     - PAD
     - 5430
     - 11770
     - a met1 bar on the via1 track over the drain stripes on the odd grid lines from 13 to 27

OE and A are stripes from 1445 to 3070. They reach below the rails to the nfet contact track, which section Routing tracks and access points explains. A longer L or more fingers in the predriver move A, the NOR and the output stage right by whole grid steps, and OE stays on grid line 1.

PAD is the clamp's bar (section ku_clamp_gg), a met1 bar on the via1 track at y = 2550, 260 nm tall. It runs from the grid line at or left of the first drain to the grid line at or right of the last, over two grid lines at least, and reaches via.5a plus half the cut past both end lines, so a via1 with its met1 enclosure fits on every grid line that it crosses at any L. The drain stripes end on it, and they run on the grid lines while the output devices keep L = 0.15 um. The bar is 260 nm tall and spans whole grid lines because, with the output devices at L = 0.20 or 0.25 um, a via between two drain stripes off the grid leaves a notch below m1.2 beside one of them, and a thinner bar that ended at the outer drain stripes does not fill it.

Receivers, ku_rxen_N
--------------------

A receiver fits the template as it stands. A NAND of PAD and EN drives the net X, and an inverter drives Y from X. We draw it as three stages of shared fingers, each with its gate on the middle rail: the PAD stage (pad_n, pad_p), the EN stage (en_n, en_p) and the output inverter (out_n, out_p). The series stack of the NAND runs from X through pad_n to its middle node M and through en_n to VGND, and its two pull-ups join X to VPWR.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - stage
     - column 0
     - even columns
     - odd columns
   * - PAD stage
     - grid line 1
     - M (nfet), VPWR (pfet)
     - X (both)
   * - EN stage
     - 560 nm past the PAD stage
     - VGND, VPWR
     - M (nfet), X (pfet)
   * - output inverter
     - past the Y pin
     - VGND, VPWR
     - Y (both)

The nets are wired as follows:

- PAD and EN. Each pin is a met1 stripe across the rails on the column 0 of its stage, with an mcon on the middle rail, where the stage's gate rail begins.
- M. Every M column has an mcon and a via1 at the nfet contact, and met2 along it joins the PAD stage to the EN stage.
- X. Every X column of a pfet has an mcon and a via1 at the pfet contact, and every X column of pad_n a met1 stripe up to it. met2 along the pfet contact runs to the output inverter's column 0, where a met1 stripe comes down to the middle rail.
- Y. Every Y column has a met1 stripe from the nfet contact to the pfet contact, with an mcon where a device has that column, and a via1 at the nfet contact. The Y pin lies on the first grid line at least 400 nm past the EN stage. Its stripe reaches down to the nfet contact, where a via1 joins the met2 along it to the output's Y columns. That met2 begins at least 140 nm right of the end of M's.

The generator draws every device with any nf of at least 1, any w that its band takes and any L from 0.15 um to 0.25 um (``L_MAX`` in ``kumo/cells/rxen.py``), and refuses a longer L. It refuses an nfet that is not nfet_01v8 and a pfet that is not pfet_01v8_hvt. The slice takes whole sites up to the output inverter's last column plus 280 nm.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 20 10 10 20

   * - cell
     - steps
     - width
     - pin
     - x0
     - x1
     - centre
   * - ku_rxen_1
     - 10
     - 4300
     - PAD
     - 315
     - 545
     - 430 (grid line 1)
   * - ku_rxen_1
     - 10
     - 4300
     - EN
     - 1605
     - 1835
     - 1720 (grid line 4)
   * - ku_rxen_1
     - 10
     - 4300
     - Y
     - 2465
     - 2695
     - 2580 (grid line 6)
   * - ku_rxen_2
     - 12
     - 5160
     - PAD
     - 315
     - 545
     - 430 (grid line 1)
   * - ku_rxen_2
     - 12
     - 5160
     - EN
     - 2035
     - 2265
     - 2150 (grid line 5)
   * - ku_rxen_2
     - 12
     - 5160
     - Y
     - 3325
     - 3555
     - 3440 (grid line 8)

PAD and EN are stripes from 2100 to 3070, and Y from 1445 to 3070. A longer L or more fingers in the PAD stage move EN, Y and the output inverter right by whole grid steps, and PAD stays on grid line 1. The earlier generator drew only en_n and out_p at other L than 0.15 um, and put EN on grid line 7 of ku_rxen_1. This one keeps ku_rxen_1 at 10 grid steps with PAD and Y on their grid lines and EN on grid line 4.

Access points
~~~~~~~~~~~~~

The access points of the three pins are listed in section Routing tracks and access points. M and Y keep their met2 at 1590 and X at 3580, with via landings from 1430 to 1750 and from 3420 to 3740, while a via's landing on PAD, EN or Y at 2210, 2550 or 2890 reaches from 2050 to 3050. So no met2 of another net comes within m2.2 of a landing at any L.

ku_clamp_gg
-----------

ku_clamp_gg fits the template as it stands. It holds one nfet and one pfet, both off in operation, with their column 0 on grid line 1 (``COLUMN`` in ``kumo/cells/clamp.py``). The body of the nfet is the slice's p-tap and the body of the pfet its n-tap.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 26 24

   * - device
     - kind
     - drain
     - gate, source and body
     - gate contacts
   * - MN
     - nfet_01v8
     - PAD
     - VGND
     - lower rail
   * - MP
     - pfet_01v8_hvt
     - PAD
     - VPWR
     - upper rail

The columns of both devices are used as follows:

- The gate fingers of each device run into the route band and meet one poly pad on the device's rail, as in the output stage of ku_txoe_8. The li1 rail runs left to column 0, a source, whose li1 is drawn on into the route band to meet it. Each gate is therefore tied to its source in li1.
- The even columns are the sources, strapped in li1 to the tap strips and through the tap contacts to the supply straps.
- The odd columns are the drains. Each carries mcons and a met1 stripe that ends on the PAD bar.

PAD is a met1 bar on the via1 track at y = 2550 (half a met1 track plus 7 tracks), 260 nm tall, which is the via1 cut with via.4a on both sides. The bar runs from the grid line at or left of the first drain to the grid line at or right of the last drain, over at least two grid lines, and reaches via.5a plus half the cut past both end lines. A via1 with its met1 enclosure therefore fits on every grid line that the bar crosses, at any L, although a longer L moves the drain columns off the grid. The slice is made wide enough that the bar keeps half of m1.2 from the right edge.

The generator takes any nf, any w that the band takes and any L on the 5 nm grid from 0.15 um up to 2 um (``L_MAX``). It refuses a longer L, and it refuses a pfet that is not pfet_01v8_hvt. The drawn checks of ``signoff run signoff/kumo.toml`` (drc, abutment, lvs, pex, lef and original) were run with both devices at L = 2 um and nf = 8 in a copy of the project whose sizes.toml held those sizes, and they passed.

The seed sizes of sizes.toml give the slice below, as the command in section Pins prints it at the commit that adds this section:

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 20 10 10 20

   * - cell
     - steps
     - width
     - pin
     - x0
     - x1
     - centre
   * - ku_clamp_gg
     - 10
     - 4300
     - PAD
     - 700
     - 3170
     - a met1 bar from 2420 to 2680 over the drain stripes at 1210 and 2770 (off the grid), across grid lines 2 to 7

ku_inv_4
--------

ku_inv_4 is the inverter of the enable paths (``build_inverter`` in ``kumo/cells/logic.py``). It is one stage of shared fingers, an nfet_01v8 and a pfet_01v8_hvt of four fingers each, with its column 0 on grid line 1, and it is wired as the output inverter of the receivers:

- The gate fingers meet one poly pad on the middle rail, whose li1 runs left to column 0. A is a met1 stripe on grid line 1 across the three rails, with an mcon on the middle rail.
- The even columns are the sources, strapped in li1 to the tap strips.
- The odd columns are Y. Each carries an mcon on both devices and a met1 stripe between the contact tracks, and a via1 at the nfet contact track joins it to a met2 wire at y = 1590. The wire runs on to Y's own stripe on the first grid line at least 400 nm (``PIN_CLEAR``) past the last column, which reaches from 1590 up to the upper rail.

The slice is wide enough that Y's via1 landing and the end of its met2 keep half of m1.2 and m2.2 from the right edge. The generator takes any nf, any w that the bands take and any L on the 5 nm grid up to 0.25 um (``INVERTER_L_MAX``), and refuses a pull-up that is not pfet_01v8_hvt. tests/test_logic_cells.py builds it with L = 0.18 and 0.25 um, one to five fingers, unequal nf on the two sides and the widest w of both bands, and tests/test_access.py with each device and both at 0.15 to 0.25 um. The seed is 8 grid steps (3.44 um) wide.

ku_tiehl
--------

ku_tiehl holds HI at 1 and LO at 0 (``build_tie`` in ``kumo/cells/logic.py``). The nfet pulls LO down to VGND with its gate on HI, and the pfet pulls HI up to VPWR with its gate on LO. Each output is therefore driven through a channel, no gate is tied to a rail, and each gate hangs on the node that the other device holds. From power-up with both outputs low, the pfet is on and raises HI, which turns the nfet on.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 12 14 26

   * - device
     - kind
     - drain
     - gate
     - source
     - column 0
   * - MN
     - nfet_01v8
     - LO
     - HI
     - VGND
     - grid line 1 (430)
   * - MP
     - pfet_01v8_hvt
     - HI
     - LO
     - VPWR
     - grid line 2 (860)

The pfet stands one grid line right of the nfet, so that the two drains lie on grid lines of their own (860 and 1290) and the two outputs can cross the route band side by side:

- The gates are split as in the clamp. The nfet's finger runs up to the lower rail and the pfet's down to the upper rail, each to a poly pad on its rail.
- LO is the nfet's drain stripe at 860, from its mcons up to the upper rail, where an mcon meets the li1 of the pfet's gate pad.
- HI is the pfet's drain stripe at 1290, from its mcons down to the lower rail, where an mcon meets the li1 of the nfet's gate pad, drawn on to the right from the gate.
- Both sources are strapped in li1 to their tap strips.

The drains sit on grid lines only at L = 0.15 um, so the generator draws both devices at that L and with one finger, and refuses any other. It takes any w that the bands take. The seed is 4 grid steps (1.72 um) wide.

Routing tracks and access points
--------------------------------

A block of slices is routed on fixed tracks, and a router reaches a pin with a via1 on a track crossing. The vertical tracks lie on the slice grid lines, at x = k × 430 (``VERTICAL_TRACK_PITCH``). The horizontal tracks lie at y = 170 + k × 340 (``HORIZONTAL_TRACK_OFFSET``, ``HORIZONTAL_TRACK_PITCH``). Both are counted from the cell's origin, and only the tracks strictly inside the cell are used. Both sets map onto themselves when a slice is flipped in x or y, because every slice is a whole number of grid steps wide and 17 tracks tall.

An access point of a signal pin is a track crossing where a via1 fits, that is where all of the following hold:

- The cut, via.1a square and centred on the crossing, lies inside the pin's own met1, and keeps via.2 from every via1 cut of the cell that is not the same cut.
- The met1 enclosure keeps m1.2 from every met1 shape of another net. It is the cut grown by via.5a on two opposite sides and by via.4a on the other two, in either orientation.
- The met2 landing keeps m2.2 from every met2 shape of another net, the supply straps included, and lies inside the cell's boundary. It is the cut grown by m2.5 on two opposite sides and by m2.4 on the other two, in either orientation.
- Neither the enclosure nor the landing leaves a notch in the pin's own metal. A shape of the pin's own net that the enclosure or the landing does not touch keeps m1.2 or m2.2 from it, unless the pin's own metal fills the gap between them.

Spacings are measured edge to edge (corner to corner, on the diagonal, where two shapes do not face each other), and a shape at exactly the rule's distance does not block. The nets are those of the LEF, so the pin's own wiring is never taken as another net's. ``kumo.views.access`` finds the points, and the command below prints them for each signal pin. It fails when a pin offers fewer than two.

.. code-block:: sh

   .venv/bin/python -m kumo access CELL [--gds build/gds/CELL.gds] [--sizes sizes.toml]

Every signal pin of a row cell must offer at least two access points at each L that its cell's devices may take. tests/test_access.py builds each row cell of sizes.toml with the L of each device of a driver or a receiver, alone and all together, set to 0.15, 0.18, 0.20 and 0.25 um (ku_clamp_gg: both devices, 0.15, 0.25, 0.5 and 2 um), and holds every signal pin to two points. tests/test_device_sizes.py and tests/test_rxen.py do the same for their cases of other nf, unequal nf in one stage and L = 0.25 um on several devices at once. tests/test_access.py also places a via1 with the shapes above on every access point of each row cell with signal pins and runs the kit's KLayout deck (sky130A_mr.drc, back-end rules) on the cell, which must find nothing, and places one on a crossing of ku_txoe_8 that the rules refuse, where the deck must find a violation.

The LEF gives each signal pin its own mcon and via1 cuts as well as its metal, because a router's via merges with the pin's metal and must keep via.2 from the pin's own cuts. Other nets need no cuts in the LEF, since their metal already keeps a router's via further away than via.2.

Each input stripe of a driver has its own via1 to met2 on the middle rail at y = 2585, 35 nm off the track at 2550. A via1 at 2550 overlaps it, and a via1 at 2890 comes closer to it than via.2. At 2210 the via's landing leaves a notch narrower than m1.2 beside the landing of the own via. The input stripes therefore reach down to the nfet contact track, and the tracks at y = 1530 and 1870 give each of them two access points away from their own via.

The access points of the seed cells are listed below in nm, as ``make gds`` and the command above print them at the commit that adds ku_txoe_4, ku_txoe_16 and ku_rxen_2, and for ku_inv_4 and ku_tiehl at the commit that adds them.

.. list-table::
   :header-rows: 1
   :widths: 22 8 34 36

   * - cell
     - pin
     - x
     - y
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - OE
     - 430
     - 1530, 1870
   * - ku_txoe_4, ku_txoe_8, ku_txoe_16
     - A
     - 3010
     - 1530, 1870
   * - ku_txoe_4
     - PAD
     - 5590, 6450
     - every track from 1190 to 4590 but 2210 and 2890 (9 tracks)
   * - ku_txoe_4
     - PAD
     - 6020
     - 2550
   * - ku_txoe_8
     - PAD
     - 5590, 6450, 7310, 8170
     - every track from 1190 to 4590 but 2210 and 2890 (9 tracks)
   * - ku_txoe_8
     - PAD
     - 6020, 6880, 7740
     - 2550
   * - ku_txoe_16
     - PAD
     - the odd grid lines from 13 to 27 (5590 to 11610)
     - every track from 1190 to 4590 but 2210 and 2890 (9 tracks)
   * - ku_txoe_16
     - PAD
     - the even grid lines from 14 to 26 (6020 to 11180)
     - 2550
   * - ku_rxen_1
     - PAD
     - 430
     - 2210, 2550, 2890
   * - ku_rxen_1
     - EN
     - 1720
     - 2210, 2550, 2890
   * - ku_rxen_1
     - Y
     - 2580
     - 2210, 2550, 2890
   * - ku_rxen_1
     - Y
     - 3440
     - 2210, 2550, 2890, 3230, 3570
   * - ku_rxen_2
     - PAD
     - 430
     - 2210, 2550, 2890
   * - ku_rxen_2
     - EN
     - 2150
     - 2210, 2550, 2890
   * - ku_rxen_2
     - Y
     - 3440
     - 2210, 2550, 2890
   * - ku_rxen_2
     - Y
     - 4300
     - 2210, 2550, 2890, 3230, 3570
   * - ku_clamp_gg
     - PAD
     - 1290
     - every track from 1190 to 4590 but 2210 and 2890 (9 tracks)
   * - ku_clamp_gg
     - PAD
     - 1720, 2150, 2580, 3010, 3440
     - 2550
   * - ku_inv_4
     - A
     - 430
     - 2210, 2550, 2890
   * - ku_inv_4
     - Y
     - 860, 1720
     - 2210, 2550, 2890, 3230, 3570
   * - ku_inv_4
     - Y
     - 2580
     - 2210, 2550, 2890
   * - ku_tiehl
     - LO
     - 860
     - 1190, 1530, 1870, 2210, 2550, 2890
   * - ku_tiehl
     - HI
     - 1290
     - 2210, 2550, 2890, 3230, 3570, 3910

The points of Y at 3440 (ku_rxen_1) and 4300 (ku_rxen_2) lie on the output inverter's first drain stripe, which runs on a grid line while the output stage keeps L = 0.15 um. With L = 0.25 um on its output devices, no drain stripe of a driver or of ku_clamp_gg holds a cut on a grid line, so the access points of PAD all lie on its bar at y = 2550, and Y of a receiver keeps only the points of its own stripe. OE and A of the drivers and PAD, EN and Y of the receivers keep their points at every L, although a longer L in the predriver or in the NAND moves A, EN and Y to later grid lines.
