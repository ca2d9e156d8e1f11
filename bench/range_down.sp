ringclock range change while running, high range to low range

* supply and bench reference
vdd vdd 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg

* controls through 50 ohm, en rises at 1 ns, low rises at 12 ns
ven enp 0 pulse(0 {vdd} 1n 50p 50p 100n 200n)
ren enp en 50
vlow lowp 0 pulse(0 {vdd} 12n 50p 50p 100n 200n)
rlow lowp low 50

.include ../circuit/ringclock.sp
xdut vdd 0 en low irefp ck0 ck90 ck180 ck270 ringclock
cl0 ck0 0 50f
cl90 ck90 0 50f
cl180 ck180 0 50f
cl270 ck270 0 50f

.include line_noise.inc

.save v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.a0) v(xdut.b0) v(xdut.a4) v(xdut.b4) v(en) v(low) v(vdd) i(vdd)
.tran 2p 17.5n
.include range_change.inc
.end
