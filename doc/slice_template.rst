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

The height is one value for every slice. Every slice is a whole number of grid steps wide. The site ku_site is one grid step by the height, 0.43 um by 5.78 um, and ``python -m kumo site`` writes it to lef/ku_site.lef (through build/lef and ``make views``).

A slice is at least 2 grid steps wide. The n-well band runs across the full width, and nwell.1 needs 840 nm of n-well, which one step of 430 nm does not give. ``Slice`` refuses a narrower slice.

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

Every slice carries its p-tap and n-tap rows, so no transistor is farther than its own slice's width from a tap. ku_tap is the tap slice for row ends, and it is the tap that ``signoff`` places beside each cell (``tap = "ku_tap"`` in signoff/kumo.toml). Its LEF class is CORE WELLTAP.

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
     - 21
     - 9030
     - OE
     - 315
     - 545
     - 430 (grid line 1)
   * - ku_txoe_8
     - 21
     - 9030
     - A
     - 2895
     - 3125
     - 3010 (grid line 7)
   * - ku_txoe_8
     - 21
     - 9030
     - PAD
     - 5475
     - 8285
     - a met1 bar on the middle rail (2470 to 2700) over the drain stripes on grid lines 13, 15, 17 and 19

OE and A are stripes from 1445 to 3070. They reach below the rails to the nfet contact track, which section Routing tracks and access points explains. PAD is the met1 bar that joins the drain stripes of the output stage, and the stripes run on the grid lines while the output nfet keeps L = 0.15 um. A longer output nfet moves its drain columns off the grid, and the bar still joins them.

Routing tracks and access points
--------------------------------

A block of slices is routed on fixed tracks, and a router reaches a pin with a via1 on a track crossing. The vertical tracks lie on the slice grid lines, at x = k × 430 (``VERTICAL_TRACK_PITCH``). The horizontal tracks lie at y = 170 + k × 340 (``HORIZONTAL_TRACK_OFFSET``, ``HORIZONTAL_TRACK_PITCH``). Both are counted from the cell's origin, and only the tracks strictly inside the cell are used.

An access point of a signal pin is a track crossing where a via1 fits, that is where all of the following hold:

- The cut, via.1a square and centred on the crossing, lies inside the pin's own met1.
- The met1 enclosure keeps m1.2 from every met1 shape of another net. It is the cut grown by via.5a on two opposite sides and by via.4a on the other two, in either orientation.
- The met2 landing keeps m2.2 from every met2 shape of another net, the supply straps included, and lies inside the cell's boundary. It is the cut grown by m2.5 on two opposite sides and by m2.4 on the other two, in either orientation.

Spacings are measured edge to edge (corner to corner, on the diagonal, where two shapes do not face each other), and a shape at exactly the rule's distance does not block. The nets are those of the LEF, so the pin's own wiring never blocks its access points. Every signal pin of a row cell must offer at least two access points at each L that the sizing loop may give the variable devices of its cell (0.15, 0.18, 0.20 and 0.25 um), and tests/test_access.py builds each of these cases. ``kumo.views.access`` finds the points. The command below prints them for each signal pin, and it fails when a pin offers fewer than two:

.. code-block:: sh

   .venv/bin/python -m kumo access ku_txoe_8 [--gds build/gds/ku_txoe_8.gds] [--sizes sizes.toml]

The access points count only the metal of other nets. Each input stripe of ku_txoe_8 has its own via1 to met2 on the middle rail at y = 2585, 35 nm off the track at 2550. A via1 at 2550 overlaps it, and a via1 at 2890 comes closer to it than via.2. At 2210 the via1's landing leaves a notch narrower than m1.2 beside the landing of the own via. The input stripes therefore reach down to the nfet contact track, and the tracks at y = 1530 and 1870 give each of them two access points away from their own via.

The access points of ku_txoe_8, with both output devices at L = 0.15 um and at L = 0.25 um, are listed below in nm. They were printed at the commit that adds this section by the commands below, with ``l0150`` in place of ``l0250`` for L = 0.15 um:

.. code-block:: sh

   .venv/bin/python -m kumo gds ku_txoe_8 --sizes tests/cases/txoe/out_n_out_p_l0250.toml --out build/access/ku_txoe_8.gds
   .venv/bin/python -m kumo access ku_txoe_8 --sizes tests/cases/txoe/out_n_out_p_l0250.toml --gds build/access/ku_txoe_8.gds

.. list-table::
   :header-rows: 1
   :widths: 10 16 30 44

   * - pin
     - L of out_n, out_p
     - x
     - y
   * - OE
     - 0.15, 0.25
     - 430
     - 1530, 1870, 2210, 2550, 2890
   * - OE
     - 0.15, 0.25
     - 1720
     - 2210, 2550
   * - A
     - 0.15, 0.25
     - 2150
     - 2550, 2890
   * - A
     - 0.15, 0.25
     - 3010
     - 1530, 1870, 2210, 2550, 2890
   * - A
     - 0.15, 0.25
     - 3440
     - 2210, 2550
   * - PAD
     - 0.15
     - 5590, 6450, 7310, 8170
     - every track from 1190 to 4590 (11 tracks)
   * - PAD
     - 0.15
     - 6020, 6880, 7740
     - 2550
   * - PAD
     - 0.25
     - every grid line from 6020 to 8600 (7 lines)
     - 2550

OE has 7 access points, A has 9, and PAD has 47 at L = 0.15 um and 7 at L = 0.25 um. The points of OE at x = 1720 and of A at x = 2150 and 3440 lie on the met1 of the gate contacts that the pins' met2 wires reach. At L = 0.25 um no drain stripe of the output stage holds a cut on a grid line, so every access point of PAD lies on its bar.
