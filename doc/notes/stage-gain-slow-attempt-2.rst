Stage gain at slow, attempt two: more current at slow through the bias
======================================================================

This attempt raises the stage current at slow alone and adds no load to the line. The pmos and nmos
enable switches were doubled (144 and 128 um), which gives the pair about 33 mV more of the stack at
slow. The shift resistor under nbias was drawn in rhigh (4 by 2.2 um) instead of rppd. It keeps 0.83
kohm at typical and rises to 1.15 kohm at slow, so nbias rises by 26 mV at slow (and falls by 9 mV at
typical) and the tail leaves deep triode there. The gate couplings of the nmos pair grew from 11.5 to
20 um a side, so about 0.93 instead of 0.83 of the sense swing reaches the gates, and the vcm replica
pmos grew to 1.8 um to follow the higher working level.

.. list-table::
   :header-rows: 1

   * - Figure (schematic stage)
     - As built
     - Attempt two
   * - gdiff_low_ms at slow / typical / fast
     - 5.80 / 6.00 / 5.97
     - 6.31 / 6.31 / 5.98
   * - stage current at slow / typical (stage_op)
     - 1.35 / 1.55 mA
     - 1.46 / 1.56 mA
   * - stage_current_slow (gm_drive, slow)
     - 1.33 mA
     - 1.45 mA
   * - stage_headroom at slow / typical / fast
     - 36.6 / 169.0 / 274.0 mV
     - 35.5 / 201.3 / 267.3 mV
   * - cstage_high_ff at typical
     - 162.3 fF
     - 165.0 fF
   * - bias_enable at slow / typical
     - 0.30 / 0.16 ns
     - 0.40 / 0.20 ns

The gain rose by 0.5 mS, and the bar was still missed by 0.7 mS, so the change was not kept.
