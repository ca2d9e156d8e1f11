ringclock high range, power-up with en tied high

* supply ramps from 0.5 ns to 5.5 ns, the reference current is there from the start
vdd vdd 0 pwl(0 0 0.5n 0 5.5n {vdd})
iref 0 irefp dc 100u
rref irefp 0 1meg

* en tied to the supply, low static, each through 50 ohm
ren vdd en 50
vlow lowp 0 0
rlow lowp low 50

.include ../circuit/ringclock.sp
xdut vdd 0 en low irefp ck0 ck90 ck180 ck270 ringclock
cl0 ck0 0 50f
cl90 ck90 0 50f
cl180 ck180 0 50f
cl270 ck270 0 50f

.include line_noise.inc

.save v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.a0) v(xdut.b0) v(en) v(vdd) i(vdd)
.tran 2p 45n
.include powerup.inc
.end
