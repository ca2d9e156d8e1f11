ringclock high range, growth of the clockwise wave and the in-phase modes

* supply and bench reference
vdd vdd 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg

* controls through 50 ohm
* en is high from the start, so the run begins at the ring's settled operating point. After an en edge the
* clockwise wave reaches full swing in about 3 ns, before the bias has settled.
ven enp 0 {vdd}
ren enp en 50
vlow lowp 0 0
rlow lowp low 50

.include ../circuit/ringclock.sp
xdut vdd 0 en low irefp ck0 ck90 ck180 ck270 ringclock
cl0 ck0 0 50f
cl90 ck90 0 50f
cl180 ck180 0 50f
cl270 ck270 0 50f

* kicks on section 0: about 3 mV in phase on both conductors, about 60 uV on the pair
* The kicks come 1 ns into the run, because the solver's own seed grows with the clockwise wave from the
* start. Kicked at 4 ns, the high range at the slow corner read mostly that seed (kick_ratio 1.10).
.param kick=1 tkick=1n
ikick_common_a 0 xdut.a0 pulse(0 {200u*kick} {tkick} 10p 10p 20p 100n)
ikick_common_b 0 xdut.b0 pulse(0 {200u*kick} {tkick} 10p 10p 20p 100n)
ikick_pair_a 0 xdut.a0 pulse(0 {2u*kick} {tkick} 10p 10p 20p 100n)
ikick_pair_b xdut.b0 0 pulse(0 {2u*kick} {tkick} 10p 10p 20p 100n)

.save v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5) v(xdut.a6) v(xdut.a7)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)
.tran 1p 1.75n
.include modes.inc
.end
