Range cell off load on the drawn switch
=======================================

The drawn range cell places the 40-finger series switch on the centre line, in the gap between
the two capacitors, with its fingers running across the gap. Each plate reaches its side of the
switch through a Metal5 extension of 3 um and a Metal2 bar over the drain stripes. By Magic's
area and sidewall coefficients these straps come to about 1 fF a plate. Even so the extracted
cell misses range_off_load by a wide margin.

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
the row cannot be met by the layout alone. The switch is kept at 40 fingers.

The switch is drawn as two 20-finger halves stacked in the gap. The lower half has pa on its
outer stripes and the upper half has pb, so both plates carry 21 stripes and the same junction
area. The off load read at b then equals that at a within 0.01 fF (extracted, slow corner), where
a single 40-finger device gave 184.3 fF at a and 182.8 fF at b.
