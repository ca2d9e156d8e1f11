Stage gain at the slow corner is below its budget bar
=====================================================

The start-up budget asks for a differential negative conductance of 7 mS a stage at the slow
corner in the low range, twice the line loss (row stage_gdiff_slow). The stage as built gives
5.80 mS at slow and 6.00 mS at typical (gm bench, schematic stage). At slow the shared tail sits in
triode with its drain at 0.10 V, so the stage carries 1.35 mA there against 1.55 mA at typical, and
the nmos pair keeps only 37 mV of saturation margin (stage_op bench). Start-up itself is inside its
row with margin: the low range reaches 90% of its amplitude 6.8 ns after enable at the slow corner
(osc_low, extracted core).

Three changes were tried in copies of ringclock_gm and ringclock_bias outside the project, each
judged on the gm, gm_drive, stage_op and bias benches. None was made to the cells.

The attempts are recorded one a file: stage-gain-slow-attempt-1.rst, stage-gain-slow-attempt-2.rst and
stage-gain-slow-attempt-3.rst, beside this note.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Best gdiff_low_ms at slow
     - Why it was not kept
   * - one
     - nmos pair 36 and 48 um
     - 6.7 mS
     - bar missed, 36 fF more a node
   * - two
     - enable switches doubled, rhigh shift under nbias, 20 um gate couplings
     - 6.31 mS
     - bar missed
   * - three
     - attempt two with a 96 um pmos pair, 36 um nmos pair and 122 um tail
     - 7.20 mS
     - 78 fF more a node, little margin left on freq_high, powerup_low and idd_iref_high, slice not
       drawn
