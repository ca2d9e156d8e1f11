Outputs valid 29 ns after a power-up with en tied high
======================================================

With en tied to the supply, the low range gave valid outputs 29 ns after the supply reached 1.08 V
at the slow corner (powerup_low bench, schematic, reference current present from the start of the
ramp). The reference node itself settled within 2 ns. The slow node was nbias, which rose from 0.49
to 0.86 V between 6 and 30 ns: it charges the sixteen 200 fF gate couplings and a 600 fF reservoir,
about 3.8 pF in all, through an output resistance of about 1.5 kohm (the 1.25 kohm shift resistor
and the shift diode), a time constant near 5.7 ns.

The nbias source now carries 300 uA into a 0.83 kohm resistor and a diode 1.5 times wider, so the
shift stays at 250 mV, and the reservoir is gone. The pmos mirror that feeds it takes 50 uA instead
of 100 uA, so the idle current grows by 50 uA. Valid outputs now come 16 ns (low range) and 10.5 ns
(high range) after the supply reaches 1.08 V at the slow corner (powerup benches, schematic).

When the reference current starts with the supply instead of before it, the 2.9 pF tail-gate line
charges from the 100 uA reference alone, and the low range needs 39 ns (same bench with the
reference ramped with the supply, schematic, slow). A helper that drives the tail-gate line was not
built: a follower from the reference node does not fit under 1.08 V at -20 C, and a servo adds a
loop whose stability would need its own bench. The datasheet asks for the reference to be present
when the supply settles, or for en to be held low until the reference has settled.
