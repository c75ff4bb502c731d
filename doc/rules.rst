Technology numbers
==================

kumo draws every slice to a small set of numbers, and each of them follows from a rule of the sky130A kit. The rule values are held in ``kumo.tech.rules.RULES``, in nm under the kit's rule names, and the generators compute from them on the 5 nm manufacturing grid (``GRID``). The SKY130 inverter (Argon guide) gives six values that fit its ``fet1v8`` and ``tap`` cells, in its sections Place the devices, Stack the devices, Draw the n-well and Connect the gates. We keep them as starting values and recompute each one in ``kumo.tech.numbers``, as kumo architecture, section Technology numbers, sets out.

The check of these numbers is that every generated layout passes the kit's DRC in ``signoff run``. These are the drc and abutment checks of ``signoff run signoff/kumo.toml`` and the drc check of ``signoff run signoff/inverter.toml``. Those checks and the routed check leave out hvtp.3 (hvtp enclosure of a pfet gate), so kumo checks that one rule itself with ``make hvtp`` (``kumo.hvtp``) on every built cell, on every pair of row cells in both flips and on the routed block (README, section Known issues). kumo writes no other DRC. At the commit that adds this file, drc and abutment pass for ku_tap, and drc passes for the three inverters of the study.

Guide numbers
-------------

The table is what ``kumo.tech.numbers.guide_numbers()`` returns. All values are in nm, and the margin is the value chosen less the least legal value. From the project's root it is printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo.tech.numbers import guide_numbers
   for g in guide_numbers(): print(g.name, g.guide, g.rules, g.least, g.chosen, g.margin)"

.. list-table::
   :header-rows: 1
   :widths: 26 8 30 10 10 8

   * - number
     - guide
     - rules
     - least legal
     - chosen
     - margin
   * - finger pitch at L = 0.15 um
     - 430
     - poly.1a, licon.1, licon.11, li.1, li.3, poly.2
     - 430
     - 430
     - 0
   * - gap, p-tap implant to nfet implant
     - 100
     - difftap.3, psd.5b, nsd.5a, poly.5
     - 10
     - 100
     - 90
   * - gap, nfet implant to pfet implant
     - 1130
     - li.1, li.3, li.5, licon.5c, difftap.9, difftap.8
     - 970
     - 1130
     - 160
   * - gap, pfet implant to n-tap implant
     - 70
     - difftap.3, nsd.5b, psd.5a, poly.5
     - 10
     - 70
     - 60
   * - n-well enclosure of the pfet implant
     - 180
     - difftap.8, difftap.10, nwell.1
     - 50
     - 180
     - 130
   * - tap implant overhang
     - 130
     - psd.5b, nsd.5b
     - 125
     - 130
     - 5

The least legal values follow from the rules as below. The sums are the terms of ``finger_pitch``, ``_gap_tap_to_fet`` and ``_gap_route_band`` in ``kumo.tech.numbers``, and the distances in the template come from ``kumo.tech.slice.BANDS``.

Finger pitch
   One finger pitch holds the gate (L, at least poly.1a), one diffusion contact (licon.1) and the contact's spacing to the gate on both sides (licon.11). At L = 0.15 um this is 430 nm. Poly spacing (L plus poly.2, 360 nm) and one li1 column with its spacing (li.1 plus li.3, 340 nm) need less. The largest of the three is rounded up to the 5 nm grid. The template uses the least value, so the margin is 0.

Gaps from a tap to a fet (100 nm and 70 nm)
   A tap must keep difftap.3 (270 nm) from the diffusion of a fet. The tap's implant reaches 130 nm past the tap (psd.5b below, nsd.5b above), and the fet's implant reaches 130 nm past its diffusion (nsd.5a, psd.5a), so the two implants may be as close as 10 nm. poly.5 is listed but does not set the gap, because the gate's end cap (poly.8) plus poly.5 comes to only 185 nm. ``_gap_tap_to_fet`` therefore computes from difftap.3 alone. We keep the guide's 100 nm below and 70 nm above. They put the p-tap 360 nm from the largest nfet and the n-tap 330 nm from the largest pfet.

Gap between the fet bands (1130 nm)
   The route band carries three li1 rails of li.1 width with li.3 between and beside them, 1190 nm in all. The li1 columns of the fets reach li.5 less licon.5c (20 nm) past the diffusion, so the diffusions must be 1230 nm apart. The well rules (difftap.9 plus difftap.8, 520 nm) ask less. Less both fet implant overhangs this is 970 nm. The template draws its li1 columns 100 nm past the diffusion (``LI_PAST_DIFF``), which takes up the 160 nm margin. The diffusions are then 1390 nm apart, which is the 1190 nm of rails and spacings plus 100 nm of column on each side.

N-well enclosure (180 nm)
   difftap.8 needs the n-well 180 nm past p+ diffusion. The pfet implant already reaches 130 nm past the diffusion, so the well need only reach 50 nm past the implant. With the guide's 180 nm the well is 310 nm past the pfet diffusion. difftap.10 (n-well around the n-tap) is met by the inset of the tap strip, and nwell.1 by the least slice width of 2 grid steps (doc/slice_template.rst).

Tap implant overhang (130 nm)
   psd.5b and nsd.5b ask 125 nm, which lies on the 5 nm grid. We keep the guide's 130 nm. The guide's tap width of ``sdm.w - 260.`` (section Place the devices) is this overhang on both sides.

Finger pitch and gate length
----------------------------

The finger pitch grows with L, since the finger is L wide. ``finger_pitch(l)`` takes the largest of the three terms above and rounds it up to the 5 nm grid. For every L of the sizing loop the contact term sets the pitch. The table is printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo.tech.numbers import finger_pitch
   for l in (150, 180, 200, 250): print(l, finger_pitch(l))"

.. list-table::
   :header-rows: 1
   :widths: 12 26 22 20 20

   * - L (um)
     - L + 2 licon.11 + licon.1 (nm)
     - L + poly.2 (nm)
     - li.1 + li.3 (nm)
     - finger pitch (nm)
   * - 0.15
     - 430
     - 360
     - 340
     - 430
   * - 0.18
     - 460
     - 390
     - 340
     - 460
   * - 0.20
     - 480
     - 410
     - 340
     - 480
   * - 0.25
     - 530
     - 460
     - 340
     - 530

The slice grid stays at the pitch for L = 0.15 um. A device of longer L is drawn at its own pitch, and its slice is rounded up to whole grid steps.

Rule values
-----------

These are all the rules in ``kumo.tech.rules.RULES``, in the order of the file. The values are those of the kit's periphery rules. Lengths are in nm and the three area rules in nm2. The table is printed by:

.. code-block:: sh

   .venv/bin/python -c "from kumo.tech.rules import RULES
   for name, (value, meaning) in RULES.items(): print(name, value, meaning)"

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - rule
     - value
     - unit
     - meaning
   * - poly.1a
     - 150
     - nm
     - poly width, least gate length
   * - poly.2
     - 210
     - nm
     - poly spacing
   * - poly.4
     - 75
     - nm
     - poly on field to diff spacing
   * - poly.5
     - 55
     - nm
     - poly on field to tap spacing
   * - poly.7
     - 250
     - nm
     - diff extension past a gate
   * - poly.8
     - 130
     - nm
     - poly extension past a gate (end cap)
   * - difftap.1
     - 150
     - nm
     - diff or tap width
   * - difftap.2
     - 420
     - nm
     - transistor width
   * - difftap.3
     - 270
     - nm
     - diff or tap spacing
   * - difftap.8
     - 180
     - nm
     - n-well enclosure of p+ diff
   * - difftap.9
     - 340
     - nm
     - n+ diff to n-well spacing
   * - difftap.10
     - 180
     - nm
     - n-well enclosure of n+ tap
   * - difftap.11
     - 130
     - nm
     - p+ tap to n-well spacing
   * - nwell.1
     - 840
     - nm
     - n-well width
   * - nwell.2a
     - 1270
     - nm
     - n-well spacing
   * - nsd.5a
     - 125
     - nm
     - nsdm enclosure of n+ diff
   * - psd.5a
     - 125
     - nm
     - psdm enclosure of p+ diff
   * - nsd.5b
     - 125
     - nm
     - nsdm enclosure of n+ tap
   * - psd.5b
     - 125
     - nm
     - psdm enclosure of p+ tap
   * - nsdm.1
     - 380
     - nm
     - nsdm spacing
   * - nsdm.2
     - 380
     - nm
     - nsdm width
   * - psdm.1
     - 380
     - nm
     - psdm spacing
   * - psdm.2
     - 380
     - nm
     - psdm width
   * - hvtp.1
     - 380
     - nm
     - hvtp width
   * - hvtp.2
     - 380
     - nm
     - hvtp spacing
   * - hvtp.3
     - 180
     - nm
     - hvtp enclosure of a pfet gate
   * - hvtp.4
     - 360
     - nm
     - pfet (not hvt) to hvtp spacing
   * - licon.1
     - 170
     - nm
     - licon width
   * - licon.2
     - 170
     - nm
     - licon spacing
   * - licon.5a
     - 40
     - nm
     - diff enclosure of licon
   * - licon.5c
     - 60
     - nm
     - diff enclosure of licon on one of two opposite sides
   * - licon.7
     - 120
     - nm
     - tap enclosure of licon on one of two opposite sides
   * - licon.8
     - 50
     - nm
     - poly enclosure of licon
   * - licon.8a
     - 80
     - nm
     - poly enclosure of licon on one of two opposite sides
   * - licon.11
     - 55
     - nm
     - licon on diff to gate spacing
   * - licon.14
     - 190
     - nm
     - licon on poly to diff spacing
   * - licon.15
     - 100
     - nm
     - npc enclosure of licon on poly
   * - npc.1
     - 270
     - nm
     - npc width
   * - npc.2
     - 270
     - nm
     - npc spacing
   * - li.1
     - 170
     - nm
     - li1 width
   * - li.3
     - 170
     - nm
     - li1 spacing
   * - li.5
     - 80
     - nm
     - li1 enclosure of licon on one of two opposite sides
   * - li.6
     - 56100
     - nm2
     - li1 area
   * - ct.1
     - 170
     - nm
     - mcon width
   * - ct.2
     - 190
     - nm
     - mcon spacing
   * - m1.1
     - 140
     - nm
     - met1 width
   * - m1.2
     - 140
     - nm
     - met1 spacing
   * - m1.4
     - 30
     - nm
     - met1 enclosure of mcon
   * - m1.5
     - 60
     - nm
     - met1 enclosure of mcon on one of two adjacent sides
   * - m1.6
     - 83000
     - nm2
     - met1 area
   * - via.1a
     - 150
     - nm
     - via width
   * - via.2
     - 170
     - nm
     - via spacing
   * - via.4a
     - 55
     - nm
     - met1 enclosure of via
   * - via.5a
     - 85
     - nm
     - met1 enclosure of via on one of two adjacent sides
   * - m2.1
     - 140
     - nm
     - met2 width
   * - m2.2
     - 140
     - nm
     - met2 spacing
   * - m2.4
     - 55
     - nm
     - met2 enclosure of via
   * - m2.5
     - 85
     - nm
     - met2 enclosure of via on one of two adjacent sides
   * - m2.6
     - 67600
     - nm2
     - met2 area
