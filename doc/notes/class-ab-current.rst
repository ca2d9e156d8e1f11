Stage current rose with the swing
=================================

Without a tail, each nmos gate swings with the line through its coupling capacitor around a fixed
bias, so the stage runs in class AB. At 0.75 mA a device at rest the ring drew 2.7 mA a section in
the low range, and 23.4 mA in all with the buffers (typical, schematic). Lowering the bias to 0.5 mA
a device changed little (22.4 mA), because the current followed the swing. Narrower devices cut the
current, but then the low range did not start.

The stage now shares one nmos tail between its two nmos devices, mirrored from iref at 1.5 mA.
The tail caps the current at any swing, and the line swing in the low range settles where the
tail current and the line's parallel resistance put it. The supply current with the buffers is now
19.1 mA in the high range and 18.7 mA in the low range (osc_high and osc_low at typical, signoff
run, schematic).
