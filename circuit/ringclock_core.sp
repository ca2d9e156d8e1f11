.include ringclock_gm.sp
.include ringclock_range.sp
.include ringclock_damp.sp
.include ringclock_bias.sp

.subckt ringclock_core a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref en low vdd vss

* gain stages, each senses the section upstream of the node it drives
xgm0 a0 b0 b7 a7 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm1 a1 b1 a0 b0 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm2 a2 b2 a1 b1 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm3 a3 b3 a2 b2 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm4 a4 b4 a3 b3 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm5 a5 b5 a4 b4 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm6 a6 b6 a5 b5 nbias iref vcm en_int enb vdd vss ringclock_gm
xgm7 a7 b7 a6 b6 nbias iref vcm en_int enb vdd vss ringclock_gm

* range capacitors
xrange0 a0 b0 low vdd vss ringclock_range
xrange1 a1 b1 low vdd vss ringclock_range
xrange2 a2 b2 low vdd vss ringclock_range
xrange3 a3 b3 low vdd vss ringclock_range
xrange4 a4 b4 low vdd vss ringclock_range
xrange5 a5 b5 low vdd vss ringclock_range
xrange6 a6 b6 low vdd vss ringclock_range
xrange7 a7 b7 low vdd vss ringclock_range

* in-phase dampers
xdamp0 a0 b0 vss ringclock_damp
xdamp1 a1 b1 vss ringclock_damp
xdamp2 a2 b2 vss ringclock_damp
xdamp3 a3 b3 vss ringclock_damp
xdamp4 a4 b4 vss ringclock_damp
xdamp5 a5 b5 vss ringclock_damp
xdamp6 a6 b6 vss ringclock_damp
xdamp7 a7 b7 vss ringclock_damp

* bias and enable
xbias iref en nbias vcm en_int enb vdd vss ringclock_bias
.ends
