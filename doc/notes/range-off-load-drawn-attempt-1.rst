Range cell off load, attempt one: fewer fingers
===============================================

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
the row cannot be met by the finger count alone. The switch is kept at 40 fingers.
