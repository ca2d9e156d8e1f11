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

The attempts are recorded one a file: range-off-load-drawn-attempt-1.rst, range-off-load-drawn-attempt-2.rst and
range-off-load-drawn-attempt-3.rst, beside this note.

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
