Stage gain at slow, attempt three: a larger pair with more of the gain in the pmos
==================================================================================

Attempt two was kept as the base, and the pair was widened on top of it, with the larger share of
the new gain in the pmos. A wider pmos pair adds gain and also lowers its own source-gate voltage,
which leaves the nmos pair more headroom. Single changes to the cell as built were measured first on
the gm bench at slow. A pmos pair of 96 and 128 um alone gave 6.47 and 6.98 mS for 55 and 110 fF
more a node. A longer nmos pair (0.18, 0.26 and 0.35 um) gave 5.70, 5.37 and 5.06 mS and lost the
headroom at slow. A shorter pair is not possible, because 0.13 um is the kit's minimum.

With an 80 um pmos pair, a 36 um nmos pair and a 128 um tail, the stage gave 7.11 mS at slow with
its typical stage current held at 1.56 mA. In the ring, however, the supply current grew by 0.54 mA
at typical, and idd_iref_high came to 20.26 mA against 20 mA (iref_high, typical, schematic core,
19.41 mA as built). The tail was cut to 122 um to hold the ring current, and the pmos pair was
widened to 96 um to recover the gain. The vcm replica pmos went to 2.5 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - As built
     - Attempt three
   * - gdiff_low_ms at slow / typical / fast (gm, schematic stage)
     - 5.80 / 6.00 / 5.97
     - 7.20 / 7.03 / 6.64
   * - stage current at slow / typical (stage_op)
     - 1.35 / 1.55 mA
     - 1.39 / 1.48 mA
   * - stage_current_slow (gm_drive, slow)
     - 1.33 mA
     - 1.39 mA
   * - stage_headroom at slow / typical / fast (stage_op)
     - 36.6 / 169.0 / 274.0 mV
     - 59.8 / 227.0 / 245.7 mV
   * - cstage_high_ff at typical (gm)
     - 162.3 fF
     - 240.8 fF
   * - freq_high at slow / typical (osc_high, schematic core)
     - 4.52 / 4.65 GHz
     - 4.26 / 4.36 GHz
   * - freq_low at slow (osc_low, schematic core)
     - 3.01 GHz
     - 2.92 GHz
   * - start_low at slow (osc_low, schematic core)
     - 6.74 ns
     - 4.24 ns
   * - idd_iref_high at typical (iref_high, schematic core)
     - 19.41 mA
     - 19.72 mA
   * - powerup_low at slow (powerup_low, schematic core)
     - 16 ns
     - 19 ns
   * - inphase_high at fast (modes_high, schematic core)
     - 36.5 /ns
     - 25.8 /ns
   * - disabled_current at typical (disabled, schematic core)
     - 0.396 mA
     - 0.398 mA

The other rows of the bias bench held (enable_order_on at least 110 ps, enable_order_off at least
17 ps, bias_enable at most 0.39 ns, slow and typical), and so did reenable_low at slow (4.69 ns
against 7.18 ns, schematic core) and the phase noise estimate (-109.6 dBc/Hz at fast against
-110.5 dBc/Hz, noise bench, schematic stage).

This attempt meets the bar and every other row that was run, but it was not made to the cell. It
adds 78 fF to every line node, and it spends most of the margin of three binding rows. The high
range at slow falls to 4.26 GHz on the schematic core. The extracted core as built runs 3.4% below
the schematic there (4.36 against 4.52 GHz), so about 4.1 GHz is expected against the 4.0 GHz limit.
The power-up in the low range takes 19 ns against 20 ns, since nbias now charges gate couplings of
three times the area through a shift resistor that is larger at slow. The supply current with the
reference 10% high is 19.72 mA against 20 mA. The slice would also have to be drawn again, and none
of these figures has been taken on an extraction. The row that the bar guards, start_low at slow, is
met by 13 ns with the stage as built.
