Line-node load of the drawn core
================================

The drawn core adds capacitance to every line node, and the crossover adds more to a7 and b7.
Bench core_ac holds each node in turn at 1 V ac with the other 15 at ac ground, the core
enabled at the working level that its own stages set, and reads the node's capacitance at
4.6 GHz with the range switches off and at 3.1 GHz with them on. The schematic has no wire
loads, so the difference is the drawn wiring and the parasitics of the drawn devices.

==========================  ===========  ===========  ==========  ==========
typical corner              high, sch.   high, ext.   low, sch.   low, ext.
==========================  ===========  ===========  ==========  ==========
a0 to a6, b0 to b6 (mean)   554.2 fF     632.3 fF     1301.4 fF   1341.5 fF
spread over those 14        1.4 fF       1.3 fF       0.4 fF      1.6 fF
a7                          553.5 fF     689.1 fF     1301.2 fF   1398.4 fF
b7                          554.9 fF     686.3 fF     1301.6 fF   1395.8 fF
==========================  ===========  ===========  ==========  ==========

In the low range the switches short the range plates, and the layout adds 40 fF a node. By the
extracted coupling capacitances about 13 fF of it is in the range cell and the damper (their
straps and plates), and about 11 fF lies inside the multi-finger gain devices, between the
Metal1 drain and source stripes (da to swp and da to common), which the device model does not
include. The remaining 16 fF is the core wiring, within the 20 fF of the budget. The schematic
estimate that was removed put 16 fF a node on the core (12 fF in the core and 4 fF in the gain
stage). In the high range the range cell's drawn switch adds about 40 fF more, as recorded in the
note on the range cell's off load.

The in-phase damper loads each node with about 310 fF at 4.6 GHz (schematic, typical, from a run
outside the project of the same deck with the dampers taken out of the netlist). The budget does
not list it, so row core_load_high bounds a node at the budget's 550 fF plus the damper's 310 fF.

Crossover return
----------------

Gain stage 0 senses a7 and b7, seven slices (490 um) away. They return on two TopMetal2 lines of
equal length, one above the slices and one below them. The returns add about 55 fF to a7 and
b7 in both ranges. The first layout ran the two lines side by side, 2 um apart, and the
extraction found 42 fF between a7 and b7, which acts twice over because the two nodes swing in
antiphase. The lines were moved 100 um apart.

The excess is a discontinuity on the line, and the wave it reflects moves the taps. Bench
osc_high on the extracted core at typical gave adjacent lags of 87.1, 92.9, 87.2 and 92.9
degrees, a phase error of 2.94 degrees (4.268 GHz). With the line model's shunt capacitance
reduced by 57 fF at a7 and 54 fF at b7, as it is reduced at the taps for the buffers, the same
run gave 0.09 degrees at 4.287 GHz. The second run used a changed copy of the line model outside
the project. The two runs took 681 and 703 CPU-seconds, against about 80 on the schematic core.

Sense rows
----------

The sense tracks first ran on adjacent rows 0.4 um apart, and each node coupled about 7 fF to
the opposite conductor one section away. With 1.2 um between the rows the coupling fell to
about 5 fF and the node load by 7 fF. The nbias rail had also sat next to the a tracks only,
which left a and b nodes 6.8 fF apart. The legs and tracks now sit in mirrored rows, and a and
b nodes agree within 0.1 fF in the extraction.

Fingers in simulation
---------------------

Magic writes every finger of a multi-finger device as a device of its own, 1537 fingers in the
core, and a whole-ring transient on that netlist took 681 to 836 CPU-seconds against about 80 on
the schematic. Simulated finger by finger, the kit's device model also adds capacitance that a
multi-finger device of the same drawn areas does not have: core_ac at typical reads 632 fF a node
in the high range on Magic's netlist and 588 fF with the fingers merged, and osc_high at typical
runs at 4.29 GHz against 4.50 GHz (both with the line compensated at a7 and b7). The schematic,
the kit's PCells and its own LVS deck all treat such a device as one device with ng fingers.

The ring benches therefore simulate Magic's extraction with each transistor's fingers merged
back into one device (scripts/merge_fingers.py, run by ``make extract``): gate, bulk, length and
the pair of source and drain nets must agree, widths, junction areas and perimeters are summed,
and every wiring capacitance is kept. The merged devices carry exactly the junction areas that
the schematic computes for the same w and ng. signoff matches the merged netlist against the
schematic before each run. osc_high at typical takes 151 CPU-seconds on it. The core's own
configuration (core_ac and its row) stays on Magic's netlist, the more pessimistic of the two.
