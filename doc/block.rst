Routed block
============

The block kumo_bank proves that the row cells abut, take power and can be reached by a router. block/kumo_bank.v holds seven pad channels. Each channel has a block port PAD with a driver, a receiver and ku_clamp_gg on it, and the core-side ports A, OE, EN and Y. Channel 0 takes its output enable active low (OEB0) through ku_inv_4. Channel 6 is a spare pad with the port Y6 alone: ku_tiehl holds A and OE of its driver low with LO, so the driver stays off, and holds EN of its receiver high with HI.

.. list-table:: Channels
   :header-rows: 1

   * - channel
     - driver
     - receiver
   * - 0 to 3
     - ku_txoe_8
     - ku_rxen_1
   * - 4
     - ku_txoe_4
     - ku_rxen_1
   * - 5
     - ku_txoe_16
     - ku_rxen_2
   * - 6 (spare)
     - ku_txoe_4, held off by ku_tiehl
     - ku_rxen_1, held on by ku_tiehl

The flow adds ku_tap at both ends of every row and ku_fill in every gap, so the block uses all ten row cells of the library.

Flow
----

``make block`` runs block/flow.tcl in OpenROAD and then block/stream.py in KLayout's Python, and ``make library`` ends with it. Both read the built views (build/lef, build/lib/kumo__tt_025C_1v80.lib and build/gds), and everything is written under build/block.

- The kit's sky130_fd_sc_hd technology LEF gives the routing layers and vias. Our LEF gives the site and the cells.
- The floorplan has seven ku_site rows of 35 sites. The core's corner lies on whole sites and whole rows, so it falls on the slice grid and on the met1 tracks. The met2 tracks are laid on the slice grid (430 nm), and the met1 tracks at 170 nm plus whole multiples of 340 nm, so every cell's own tracks and access points fall on the block's (doc/slice_template.rst, section Routing tracks and access points). The other layers keep the hd platform's tracks.
- The block pins lie on met3 and met4. The slices' VPWR and VGND straps fill met1 and met2 along every row edge, so a wire that enters the core crosses them on met3 or above. With the pins on met2 the detailed router needed 10 passes in one run and 33 in another, because it kept trying met1 and met2 through the bottom row's VGND strap.
- ``tapcell`` places ku_tap at both ends of each row and none inside, since every slice ties its own wells.
- The power grid follows the cells' met2 straps and joins them to met4 stripes through via2 and via3, so no via1 of the grid comes near a via1 of a slice. The met4 stripes are the block's VPWR and VGND pins.
- Global placement, detailed placement and ``filler_placement ku_fill`` fill every gap, so every strap runs the full row. Global and detailed routing then use met1 to met5, and the flow writes final.odb and final.def.
- block/stream.py reads the DEF with the kit's KLayout layer map (sky130A.map) and takes every cell from its own GDS, never from its LEF, into final.gds.

``make block-plot`` draws final.gds into build/block/final.png with the kit's layer colours.

signoff/kumo.toml names final.odb and final.gds in [routed]. The check routed of ``signoff run signoff/kumo.toml`` finds every row cell in the block as it is now drawn. It runs DRC (Magic and the kit's KLayout deck sky130A_mr.drc) and LVS on final.gds, and LVS compares all four terminals of every transistor, the body included. That deck leaves out hvtp.3, and ``make hvtp`` checks the rule on final.gds (README, section Known issues).

Figures
-------

The figures below come from ``make block`` on the sized cells of commit 25c6b81 on a machine with 8 cores, and from ``signoff run signoff/kumo.toml`` on its result at commit acab3f6, which changes no view.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 40.42 um by 52.02 um
   * - core
     - 30.10 um by 40.46 um (seven rows of 35 sites), 1217.8 um\ :sup:`2`
   * - cells
     - 23 channel cells (904.7 um\ :sup:`2`, ku_inv_4 and ku_tiehl among them), 14 ku_tap and 49 ku_fill
   * - utilisation
     - 74.3 % by the channel cells and the taps, as OpenROAD counts it
   * - wire length after detailed routing
     - 981 um
   * - vias
     - 119
   * - violations after each pass of the detailed router
     - 15, 11, 8, 0
   * - routed check
     - passed

With the seeds of commit d6270f3 the same block took 765.5 um\ :sup:`2` of channel cells (62.9 %), 927 um of wire and 127 vias, with 25, 12, 7, 2, 2 and 0 violations after the passes. The six-channel block of commit cdc318e (six rows, 18 channel cells) routed with 785 um of wire, 100 vias and 11, 13, 5 and 0 violations after the passes of the detailed router. The four-channel block of commit cf0459f (five rows, 12 channel cells) routed with 534 um of wire, 68 vias and 2, 3, 3 and 0 violations after the passes of the detailed router, in 9.5 s.

In the six-channel block the violations of the first pass were 5 met1 shorts and 6 spacing errors on met1, met2 and met3 (the router's own report in build/block/flow.log), and the router cleared them all itself, as it did the 25 and the 15 of the seven-channel block with the seeds and with the sized cells. In the four-channel block they were met1 shorts and met2 spacing errors of signal wires against the VGND strap at a row edge.

How the router reached the pins
-------------------------------

In the four-channel block of commit cf0459f every signal pin of the 12 channel cells was reached, and the block was clean in the DRC and LVS of the check routed, which leave out hvtp.3. An ad hoc script (not committed) read final.def and the cells' LEF and sorted the 28 pin connections by what touches the pin's own metal:

.. list-table::
   :header-rows: 1

   * - pin
     - a via on the pin's metal
     - a wire in the pin's plane
   * - A and OE of ku_txoe_8
     - 6 (via2 on the pins' met2 wiring)
     - 2 (met2)
   * - PAD of ku_txoe_8
     - 0
     - 4 (met1)
   * - PAD of ku_rxen_1
     - 3 (via1)
     - 1 (met1)
   * - EN of ku_rxen_1
     - 0
     - 4 (met1, from an access point down along the pin's stripe)
   * - Y of ku_rxen_1
     - 1 (via1)
     - 3 (met1)
   * - PAD of ku_clamp_gg
     - 2 (via1, one of them also with a met1 wire)
     - 3 (met1)

A and OE of ku_txoe_8 are no longer reached only by wrong-way met1 stubs, which was the failing case of finding R12 of the design review. The router still prefers a met1 wire in the pin's plane wherever one is free, so a via on the pin is not the rule in this block. Whether a via fits on every pin is held by tests/test_access.py.
