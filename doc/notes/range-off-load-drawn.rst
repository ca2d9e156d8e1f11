Range cell off load on the drawn switch
=======================================

The drawn range cell places the 40-finger series switch on the centre line, in the gap between
the two capacitors, with its fingers running across the gap. The switch is drawn as two 20-finger
halves stacked in the gap. The lower half has pa on its outer stripes and the upper half has pb, so
both plates carry 21 stripes and the same junction area. The off load read at b then equals that at
a within 0.01 fF (extracted, slow corner), where a single 40-finger device gave 184.3 fF at a and
182.8 fF at b. Each plate reaches its side of the switch through a Metal5 extension of 3 um and a
Metal2 bar over the drain stripes. By Magic's area and sidewall coefficients these straps come to
about 1 fF a plate. Even so the extracted cell misses range_off_load by a wide margin.

=======  ===================  ===================  =====
corner   coff_ff (schematic)  coff_ff (extracted)  limit
=======  ===================  ===================  =====
slow     126.5                184.7                130
typical  122.2                179.9                130
fast     117.9                174.7                130
=======  ===================  ===================  =====

The schematic figures are those of the cell with its former wire loads (5 fF on a and b, 8 fF on
pa and pb). The extraction finds 24.8 fF between pa and pb, and this is the switch itself. Its source
and drain stripes are Metal1 lines 5 um long at 0.35 um spacing, 40 facing pairs in all, which
give about 20 fF before any wire is added. In the off state pa and pb swing in
antiphase, so each plate sees twice that coupling. Removing the pa to pb coupling alone from the
extracted netlist brings coff at the slow corner from 184.7 to 149.6 fF. Each plate also has
13.4 fF to vss, mostly the Metal5 bottom plate over the substrate, against the 8 fF estimate.

The branch Q of range_branch_q falls as the switch narrows, while the off load falls with it, so
every attempt below is judged on both rows together. The range bench also checks the channel and
gate-oxide voltages (range_channel_voltage and range_gate_voltage). Attempts two and three were drawn
in copies of the cell's layout script outside the project, and each drawn copy was run through DRC
and LVS.

Attempt one, fewer fingers
--------------------------

The stripe coupling scales with the switch width, as does its junction capacitance, while the
branch Q falls with it. A narrower switch was tried by removing fingers from the extracted netlist
and scaling the pa to pb coupling with them (slow corner, not a drawn layout).

========  ========  =======  ========
fingers   coff_ff   limit    q_branch
========  ========  =======  ========
40        184.7     130      28.6
32        159.7     130      23.3
28        146.6     130      20.7
24        133.0     130      18.0
========  ========  =======  ========

No finger count meets both range_off_load (at most 130 fF) and range_branch_q (at least 20), so
the row cannot be met by the finger count alone. The switch is kept at 40 fingers.

Attempt two, wider stripe pitch
-------------------------------

The switch halves were drawn by script rather than by the PCell, so that the source and drain
stripes could sit further apart than the 0.51 um minimum pitch. Drawn at 0.51 um, the copy gives the
same 184.7 fF as the PCell. At a wider pitch the pa to pb coupling fell only by about 15% a finger
(16.7 fF for 32 fingers at 0.62 um, against 19.8 fF scaled from the PCell), while the drain area of
every inner stripe grew by 29% with the diffusion between gates.
The net gain was nil (range bench, slow, extracted).

======  =======  ========  ========
pitch   fingers  coff_ff   q_branch
======  =======  ========  ========
0.62    32       160.4     23.3
0.69    30       155.6     22.0
0.81    26       145.9     19.3
======  =======  ========  ========

The 0.69 um, 30-finger copy passed DRC and LVS and gave 151.3, 155.6 and 147.0 fF at typical, slow
and fast, with a branch Q of 22.0 at slow, at most 0.99 V across plates and channel and at most
1.33 V across a gate oxide. It misses the row by 26 fF and was not kept.

Attempt three, stripes contacted at opposite ends
-------------------------------------------------

In this copy every pa stripe carries contacts and Metal1 only over the half of the finger next to
the a strap, and every pb stripe only over the half next to the b strap. No two Metal1 stripes of
pa and pb then face each other, and the current crosses the uncontacted half of each stripe in the
salicided diffusion. At 40 fingers the pa to pb coupling fell from 24.8 to 4.7 fF and the off load
from 184.7 to 156.0 fF, with no other change (range bench, slow, extracted). The stripe pitch is
the PCell's 0.51 um.

Neither Magic's extraction nor the device model contains the resistance of the uncontacted
diffusion, or of the contacts, so the branch Q that the bench reads is too high for this layout.
The SG13G2 Process Specification (Rev. 1.2) gives 7.0 ohm/sq for salicided n+ GatPoly (section 2.7)
and 17 ohm a contact on nSD-Activ (section 2.14), and lists no salicided Activ. Taking 7.0 ohm/sq
for the diffusion, the uncontacted 2.6 um of a stripe and the missing half of its contacts add about
5.5 ohm a stripe, which is 11 ohm in series with each finger on each side. The estimated Q below adds
those resistors to the extracted netlist.

=======  ========  =================  ================
fingers  coff_ff   q_branch (bench)   q_branch (est.)
=======  ========  =================  ================
32       134.8     23.3               20.5
30       129.3     22.0               19.4
=======  ========  =================  ================

The 32-finger copy passed DRC and LVS and gave 131.5, 134.8 and 128.1 fF at typical, slow and
fast, with at most 1.00 V across plates and channel and at most 1.33 V across a gate oxide. Its on
capacitance (1025 fF at slow) and the common-mode conductance that damps the in-phase modes (27.3
mS at 23 GHz, slow) are within 2% of those of the cell as built. It misses the row by 4.8 fF at
slow. The 30-finger version passes both rows on the bench (range bench, slow, extracted, not run
through DRC and LVS) only because the bench does not see the stripe resistance. With that
resistance its Q comes to about 19.4, and to about 20.2 even if the salicided diffusion were as low
as 4 ohm/sq. Neither was kept.

Switch types not drawn
----------------------

A switch split into two halves, each tying one plate to vss, has no stripe between pa and pb, but
the two halves are in series for the differential current, so each needs about 290 um for a
branch Q of 20. With the series switch replaced in the extracted netlist by two such devices and no
wiring added, the off load came to 157 to 169 fF. At the slow corner with a 1.08 V gate, an
sg13_hv_nmos needs 8.4 times the width of the sg13_lv_nmos for the same on-resistance (6.2 against
0.74 kohm um), and an sg13_lv_nmos of 0.26 um 1.3 times. Neither was drawn.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Best coff_ff at slow with q_branch at least 20
     - Why it was not kept
   * - one
     - fewer fingers (netlist estimate)
     - 146.6 fF (28 fingers, Q 20.7)
     - row missed by 17 fF
   * - two
     - stripes at 0.69 um pitch, 30 fingers (drawn)
     - 155.6 fF (Q 22.0)
     - row missed by 26 fF
   * - three
     - stripes contacted at opposite ends, 32 fingers (drawn)
     - 134.8 fF (Q 23.3 on the bench, about 20.5 with the stripe resistance)
     - row missed by 4.8 fF, and its Q rests on an estimate of a resistance that the extraction
       does not contain
