First cut of the phase-ordered release and the gated tap buffer
===============================================================

A release of each output at its own low phase, in the order ck0, ck90, ck180, ck270, with a ready
pin, was built as a first cut and did not land. The cells and their benches are kept on the branch
wip-clean-outputs with their own notes. All figures below are schematic, from block benches run in
plain ngspice with signoff's corner lines.

Release cell. Each output's gate passes three clocked-inverter latches clocked from its buffer chain
(transparent while the clock is low, high, then low), so the gate changes only just after the
output's falling edge. ck0's latches take a counter of eight clean falls of its clock, and ck90,
ck180 and ck270 each take the gate before them. en is filtered by an RC and a Schmitt trigger
(100 ps pulses rejected, 150 ps passed at typical), and a power-on clear covers supply ramps of
about 5 ns. In the low range at typical and fast the gates rose and fell in order with 67 and 100 ps
of margin before the next rising clock, ready rose 7.7 and 7.3 ns after en, and the cell drew
0.4 uA with en low. It failed in two places. In the high range at typical the last latch took 115 ps
from clock to gate against a 109 ps half period, and the first counter stage missed edges, because
each clock pin carried 13 to 18 um of gate behind a 1 and 2 um driver and gave edges of about 100 ps.
In the low range at slow gate90 fell 180 ps after it rose, ahead of gate0. In this kit an inverter at
a fan-out of three to four takes 75 to 80 ps at typical and 89 to 124 ps at slow, so the fix is not
a faster latch alone: the release must change the gate about a period ahead of the low phase it acts
in, clocked from an earlier stage of the chain, with light clock loads.

Gated tap buffer. The buffer was rebuilt with its bias mirrored from iref, a 600 um header and a
200 um footer that cut it while disabled, transmission gates that hold its drains at replica levels,
a series pmos in the output stage's pull-up with a hold nmos on the pin, and a release clock from an
inverter on the output stage's gate. Three faults kept it out. The steps of the cut rails at run
kick the coupled gates, so the chain needs about 3 ns or more to recover after run (buf_hold).
The series pmos needs a driver of about 200 fF input, or 152 to 223 ps through a three-inverter
chain from 10 fF at typical and slow, against the 60 ps that the release leaves. Its output levels
with 0.6 V pp input at 4.6 GHz were 81 and 17% at typical and 64 and 34% at slow, and in the ring
clock_high read 87.7% at typical with idd_iref_high at 20.62 mA (osc_high and iref_high, extracted core). Its
offset came back to 3.24 mV over 20 samples (buf_offset) only
after the output devices were split into four instances each, because the kit draws one length
error an instance.
