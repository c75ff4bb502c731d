Seed sizes
==========

The sizing loop starts from a hand sizing of each target, its seed, and is judged against it (kumo architecture, section Sizing loop). The seed sizes are in sizes.toml, in um per finger. This note gives the reasons for each seed.

ku_txoe_8
---------

The output stage uses the finger widths of the SKY130 inverter (Argon guide), section Place the devices, with nf = 8 for drive 8. Both output devices have L = 0.15 um, the least that the models take.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 10 10 28

   * - device
     - kind
     - w
     - nf
     - l
     - drives
   * - out_n
     - nfet_01v8
     - 1.0
     - 8
     - 0.15
     - PAD low
   * - out_p
     - pfet_01v8_hvt
     - 1.6
     - 8
     - 0.15
     - PAD high
   * - nand_n
     - nfet_01v8
     - 1.0
     - 2
     - 0.15
     - PG low, which turns the pull-up on
   * - nand_p
     - pfet_01v8_hvt
     - 1.0
     - 2
     - 0.15
     - PG high
   * - nor_n
     - nfet_01v8
     - 0.65
     - 2
     - 0.15
     - NG low
   * - nor_p
     - pfet_01v8_hvt
     - 1.6
     - 2
     - 0.15
     - NG high, which turns the pull-down on
   * - inv_n
     - nfet_01v8
     - 0.65
     - 1
     - 0.15
     - OEB low
   * - inv_p
     - pfet_01v8_hvt
     - 1.0
     - 1
     - 0.15
     - OEB high

The pull-up is a high-threshold pfet, so we expect it to be the weaker of the two output devices even at 1.6 times the width of the pull-down. We keep the guide's ratio for the seed and leave the balance to the loop, whose variables are nf, w and L of the two output devices.

The predriver is sized for the edges that switch the output on. A rising edge at PAD needs PG to fall through the NAND's two series nfets, so they are as wide as an output finger. A falling edge at PAD needs NG to rise through the NOR's two series pfets, which are high-threshold and in series, so they take the pfet width of an output finger. The devices that turn an output device off, and the enable inverter, which loads only two gates, are smaller. Every predriver device has one finger at L = 0.15 um, because the predriver is drawn on the slice grid.

The seed is 21 grid steps wide, 9.03 um by 5.78 um. ``signoff run signoff/kumo.toml`` reports an area of 52.193 um2 for it at the commit that adds this note. No delay, energy or leakage of the seed has been characterised yet, so the delay bound that the seed will set is not known.
