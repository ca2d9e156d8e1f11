Line common mode slewed for 10 ns after enable
==============================================

With the enable switches in the nmos sources, the line rested at vdd while disabled. At enable it
had to fall to about 0.6 V, and the 200 fF gate couplings pulled every nmos gate down with it. The
gates could only recover through their 5 kohm resistors from nbias, so the pairs pulled weakly and
the line fell at about 0.05 V/ns. The ring started 15 ns after enable at typical in the low range
(osc_low deck, schematic).

Moving the switch to the pmos side reversed the step but did not remove it. With a pmos tail the
line rose slowly for the same reason, and the ring had not started 11 ns after enable.

The fix holds the line at its working level while disabled. Each drive node has a 1 um clamp to vcm,
which a scaled replica of one stage half makes in ringclock_bias. Both the pmos and the nmos
enable switches are open while disabled, so the clamps carry only leakage. The replica sits about
20 mV below the working level, because a small upward step at enable pushes charge into nbias,
which the diode takes up quickly. A step down drains nbias instead, and nbias recovers slowly.
Start-up at the slow corner in the low range is now 6.8 ns (osc_low, signoff run, schematic).
