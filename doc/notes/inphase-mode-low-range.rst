In-phase mode took the ring in the low range
============================================

The first ring with both conductors free in common mode settled in the low range with
1 mV of differential swing at the taps and 21.7 mA of supply current (typical, schematic,
first-cut cells without dampers). Every section's pair swung with a and b together, alternating in
sign from section to section, near 23 GHz.

The in-phase patterns of 135 and 180 degrees a section fit the crossover, and for them every gate
sees the inverse of its drain, so the pairs give them full gain. The range capacitors join a to b
through the series switch and hardly load them, while the clockwise wave in the low range carries
the whole 1355 fF a conductor and grows about four times slower.

Each section now carries ringclock_damp: two 320 fF cap_cmim from a and b into a shared 11 ohm
rsil to vss. The pair sees only the capacitance, which is counted in the line's share. The in-phase
path sees the resistor, which is matched to the capacitors' reactance near 22 GHz. The range cell
also pulls its plates down through about 30 ohm when on, which damps the low range through its own
capacitors. The benches modes_high and modes_low measure the growth rates. The planted fault
damper_kilohm showed that the rows caught a damper resistor of the wrong size; it was retired when
the core was drawn (doc/design_review.rst, C1).

The first version of the modes benches kicked one node only. At the fast corner the in-phase
patterns then stayed near 1 uV, where the simulator's own error reads as growth of 7 to 10/ns, and a
longer run showed that signal wandering without growing. The benches then kicked section 0 with
about 10 mV in phase and 50 uV on the pair, so the in-phase signal stayed far above that floor. The
damper was enlarged from 250 fF and 14 ohm, and the pull-downs widened from 1 um, while this was
being found. The benches now start at the operating point with en high and kick 1 ns into the run
with about 3 mV in phase, and a second transient with the kicks doubled checks that the windows read
a linear response (doc/design_review.rst, R4).
