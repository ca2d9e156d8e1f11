Tail gates stepped at enable
============================

The first tail had its enable switch between its source and vss. While disabled the tail source
floated up, and at enable it fell to vss. The step coupled through about 3 pF of tail gate to
source into the iref node, which only the 100 uA reference recharges, so the tails carried
little current for about 9 ns and the low range started late.

The nmos enable switch now sits between the pair's common source and the tail drain. The tail
source never moves, and its drain steps up at enable, which the reference diode absorbs quickly.
