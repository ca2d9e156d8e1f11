ringclock high range, reference current 10% high

* supply and bench reference, 10% above its 100 uA
vdd vdd 0 {vdd}
iref 0 irefp dc 110u
rref irefp 0 1meg

* controls through 50 ohm, en rises at 1 ns
ven enp 0 pulse(0 {vdd} 1n 50p 50p 100n 200n)
ren enp en 50
vlow lowp 0 0
rlow lowp low 50

.include ../circuit/ringclock.sp
xdut vdd 0 en low irefp ck0 ck90 ck180 ck270 ringclock
cl0 ck0 0 50f
cl90 ck90 0 50f
cl180 ck180 0 50f
cl270 ck270 0 50f

.include line_noise.inc

.save v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.a0) v(xdut.b0) v(xdut.a4) v(xdut.b4) v(en) v(vdd) i(vdd)
.tran 2p 30n
.include clock_figures.inc
.end
