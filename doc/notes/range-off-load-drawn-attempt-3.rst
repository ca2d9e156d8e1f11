Range cell off load, attempt three: stripes contacted at opposite ends
======================================================================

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
