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

The site is two grid steps because a placer leaves gaps of whole sites between cells, and every gap must be filled with ku_fill so that the straps and the full-width bands run on. A fill slice needs 840 nm of n-well (nwell.1). With a site of one grid step, a one-site gap of 430 nm could not be filled, and the straps and the n-well and implant bands would break there. This is finding R11 of doc/design_review.rst. ku_txoe_8 grew from 21 to 22 grid steps with this change, and its pins stayed on the same grid lines.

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
     - 5110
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
   * - psdm_pfet and hvtp
     - 1340
     - psdm.1, hvtp.2 (380)

The distances are twice the distance of each shape from its edge in ``BANDS`` and in ``kumo.tech.templates.tap_geometry``. The abutment check of ``signoff run signoff/kumo.toml`` judges every pair of row cells in every flip.

Threshold of the pull-ups
-------------------------

Every row slice draws the hvtp band and uses pfet_01v8_hvt for every pull-up. ``Slice.fet`` refuses pfet_01v8 in a slice with the hvtp band. The three inverters of the study use pfet_01v8 and are not row cells, so they draw no hvtp band.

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

ku_txoe_8
---------

ku_txoe_8 fits the template as it stands, and the template did not change for it. Its split gate keeps only the two gate rails in the route band, NG on the lower rail and PG on the upper rail, and the output drains go up to met1, as kumo architecture, section Circuits, plans. The predriver is wired on two metals above li1 (``kumo.tech.grids.m1`` and ``m2``): met1 runs up and down on the grid lines, 230 nm wide, and met2 runs across on the wiring tracks (``WIRE_TRACKS``: 1590, 2245, 2585, 2925, 3580 and 4100), 200 nm wide, between the supply straps. The mcon of a device column sits 300 nm inside its band (``N_CONTACT``, ``P_CONTACT``), which lies within the li1 of any legal w.

The stages sit on fixed grid lines (``COLUMNS`` in ``kumo/cells/txoe.py``):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - stage
     - column 0
     - gate contacts
   * - enable inverter
     - 1
     - OE on the middle rail
   * - NAND of A and OE
     - 4
     - OE on the lower rail, A on the upper rail
   * - NOR of A and OEB
     - 8
     - A on the lower rail, OEB on the upper rail
   * - output stage
     - 12
     - NG on the lower rail, PG on the upper rail, one pad across the fingers

Two fingers side by side carry their contacts on the lower and upper rails, never on neighbouring rails, because their poly pads would then come closer than poly.2. For the same reason a single finger's poly pad is licon.1 plus licon.8 on each side in x and licon.8a in y.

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
   * - ku_txoe_8
     - 22
     - 9460
     - OE
     - 315
     - 545
     - 430 (grid line 1)
   * - ku_txoe_8
     - 22
     - 9460
     - A
     - 2895
     - 3125
     - 3010 (grid line 7)
   * - ku_txoe_8
     - 22
     - 9460
     - PAD
     - 5475
     - 8285
     - a met1 bar on the middle rail (2470 to 2700) over the drain stripes on grid lines 13, 15, 17 and 19

OE and A are stripes from 1445 to 3070. They reach below the rails to the nfet contact track, which section Routing tracks and access points explains. PAD is the met1 bar that joins the drain stripes of the output stage, and the stripes run on the grid lines while the output nfet keeps L = 0.15 um. A longer output nfet moves its drain columns off the grid, and the bar still joins them.

ku_rxen_1
---------

ku_rxen_1 fits the template as it stands. A NAND of PAD and EN drives the net X, and an inverter drives Y from X. The NAND and the output pull-down keep L = 0.15 um and sit on fixed grid lines. The two devices that are off in sleep, the EN-gated series nfet ``en_n`` and the output pull-up ``out_p``, are the variables of the sizing loop, so we place them at the right end of the slice, one above the other. A longer L moves only their own columns, and the pins and every other column keep their grid lines. The wiring uses li1 rails and the two metals of ku_txoe_8, with its own met2 only on the nfet and pfet contact tracks (1590 and 3580).

The stages sit on these grid lines (``kumo/cells/rxen.py``), where n is the number of fingers of ``out_n`` (1 in the seed):

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 40

   * - stage
     - devices
     - column 0
     - gate contacts
   * - NAND, PAD input
     - pad_n, pad_p
     - 2
     - PAD on the middle rail, one straight finger through the route band
   * - NAND, EN pull-up
     - en_p
     - 5
     - EN on the upper rail
   * - output pull-down
     - out_n
     - 5
     - X on the lower rail, one pad across the fingers
   * - NAND, EN series nfet
     - en_n
     - n + 7
     - EN on the lower rail, one pad across the fingers
   * - output pull-up
     - out_p
     - n + 7
     - X on the upper rail, one pad across the fingers

The source and drain columns carry these nets:

- pad_n has X on grid line 2 and the stack's middle node M on grid line 3. pad_p has VPWR on grid line 2 and X on grid line 3. en_p has X on grid line 5 and VPWR on grid line 6.
- out_n has VGND on its even columns and Y on its odd columns. en_n has VGND on its even columns and M on its odd columns, and out_p has VPWR on its even columns and Y on its odd columns.
- X runs on the lower rail from pad_n's column on grid line 2 to the gate pad of out_n. A met1 stripe on grid line 3 takes it up to pad_p's drain, and a met1 bar on the pfet contact track joins en_p's drain.
- X reaches out_p on the upper rail, and EN reaches en_n on the lower rail, so the two nets cross at the EN pin (grid line n + 6). EN changes rail through its own pin stripe, which has an mcon on the lower and on the upper rail. X passes under the stripe on the middle rail. It leaves the lower rail on grid line n + 5 and enters the upper rail one li.1 width plus one li.3 spacing right of the EN pin, where the gate rail of out_p begins.
- M runs on met2 along the nfet contact track from grid line 3 to every drain of en_n.
- Y runs on met1 up every drain of out_n from the nfet contact to the pfet contact, and on met2 along the pfet contact track to every drain of out_p.

The seed is 10 grid steps wide (4300 nm). The slice takes whole sites up to grid line n + 7, plus the wider of en_n and out_p, plus 280 nm for the diffusion past the last column and half of difftap.3.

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
     - Y
     - 2465
     - 2695
     - 2580 (grid line 6)
   * - ku_rxen_1
     - 10
     - 4300
     - EN
     - 2895
     - 3125
     - 3010 (grid line 7, n + 6)

Every pin is a met1 stripe from 2100 to 3070, like the pins of ku_txoe_8. The Y stripe is part of the met1 on out_n's first drain. With more fingers of out_n, EN and the variable devices move right by one grid line for each finger, and PAD and Y stay where they are.

Access points
~~~~~~~~~~~~~

The access points of the three pins are listed in section Routing tracks and access points. The variable devices keep their met1 and met2 between 1430 and 1750 and between 3420 and 3740, on the contact tracks, while a via's enclosure at the pins reaches from 2050 to 3050, so a longer L of en_n or out_p cannot come near an access point. The met2 of the NAND's middle node passes under Y and EN at 1590, 360 nm below the lowest landing.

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

Every signal pin of a row cell must offer at least two access points at each L that its cell's variable devices may take. tests/test_access.py builds each row cell of sizes.toml with the L of each variable device, alone and together, set to 0.15, 0.18, 0.20 and 0.25 um (ku_clamp_gg: 0.15, 0.25, 0.5 and 2 um), and holds every signal pin to two points. The same file places a via1 with the shapes above on every access point of ku_txoe_8 and runs the kit's KLayout deck (sky130A_mr.drc, back-end rules) on the cell, which must find nothing, and places one on a crossing that the rules refuse, where the deck must find a violation.

The LEF gives each signal pin its own mcon and via1 cuts as well as its metal, because a router's via merges with the pin's metal and must keep via.2 from the pin's own cuts. Other nets need no cuts in the LEF, since their metal already keeps a router's via further away than via.2.

Each input stripe of ku_txoe_8 has its own via1 to met2 on the middle rail at y = 2585, 35 nm off the track at 2550. A via1 at 2550 overlaps it, and a via1 at 2890 comes closer to it than via.2. At 2210 the via's landing leaves a notch narrower than m1.2 beside the landing of the own via. The input stripes therefore reach down to the nfet contact track, and the tracks at y = 1530 and 1870 give each of them two access points away from their own via.

The access points of the seed cells are listed below in nm, as ``make gds`` and the command above print them at the commit that adds this table.

.. list-table::
   :header-rows: 1
   :widths: 16 8 36 40

   * - cell
     - pin
     - x
     - y
   * - ku_txoe_8
     - OE
     - 430
     - 1530, 1870
   * - ku_txoe_8
     - A
     - 3010
     - 1530, 1870
   * - ku_txoe_8
     - PAD
     - 5590, 6450, 7310, 8170
     - every track from 1190 to 4590 but 2210 and 2890 (9 tracks)
   * - ku_txoe_8
     - PAD
     - 6020, 6880, 7740
     - 2550
   * - ku_rxen_1
     - PAD
     - 430
     - 2210, 2550, 2890
   * - ku_rxen_1
     - Y
     - 2580
     - 2210, 2550, 2890
   * - ku_rxen_1
     - EN
     - 3010
     - 2210, 2550, 2890
   * - ku_clamp_gg
     - PAD
     - 1290
     - every track from 1190 to 4590 but 2210 and 2890 (9 tracks)
   * - ku_clamp_gg
     - PAD
     - 1720, 2150, 2580, 3010, 3440
     - 2550

With L = 0.25 um on its variable devices, no drain stripe of ku_txoe_8 or ku_clamp_gg holds a cut on a grid line, so the access points of PAD all lie on its bar at y = 2550. The points of OE and A of ku_txoe_8 and of the three pins of ku_rxen_1 do not move.
