Tap buffer stalled at the slow corner
=====================================

The first buffer cut tried a complementary self-biased pair with tails. At ss, 1.08 V and -20 C the
threshold sum is about 1.24 V, above the supply, so the pairs carried 165 uA and had a gain near
one. Plain inverters, ac-coupled and self-biased at their trip points, replaced them.

Those inverters then sat in weak inversion at slow, at about a tenth of their typical current, and
with the bench's 0.6 V pp differential input the chain ran nearly linear and stopped toggling.
Their dc levels also drifted from stage to stage, because a split-gate stage rests at about 0.64 V
where the next inverter trips at 0.55 V. The second cut gives every stage separate ac-coupled nmos
and pmos gates, with the pmos current set by a mirror, and couples every stage through capacitors.

A further fault was in the bench, not the cell: a sine that starts at full amplitude leaves charge
on the coupling capacitors that decays over several ns and reads as 2 to 5 ps of skew. The bench
ramps the amplitude over 1 ns and measures from 3 ns.
