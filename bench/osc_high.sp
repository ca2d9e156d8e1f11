ringclock high range, start-up and steady state

* supply and bench reference
vdd vdd 0 {vdd}
iref 0 irefp dc 100u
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

* start-up noise on every line node, sigma of the noise bench at tt for 5 ps steps
.param inoise=5.3u
ina0 0 xdut.a0 dc 0 trrandom(2 5p 0 {inoise} 0)
ina1 0 xdut.a1 dc 0 trrandom(2 5p 0 {inoise} 0)
ina2 0 xdut.a2 dc 0 trrandom(2 5p 0 {inoise} 0)
ina3 0 xdut.a3 dc 0 trrandom(2 5p 0 {inoise} 0)
ina4 0 xdut.a4 dc 0 trrandom(2 5p 0 {inoise} 0)
ina5 0 xdut.a5 dc 0 trrandom(2 5p 0 {inoise} 0)
ina6 0 xdut.a6 dc 0 trrandom(2 5p 0 {inoise} 0)
ina7 0 xdut.a7 dc 0 trrandom(2 5p 0 {inoise} 0)
inb0 0 xdut.b0 dc 0 trrandom(2 5p 0 {inoise} 0)
inb1 0 xdut.b1 dc 0 trrandom(2 5p 0 {inoise} 0)
inb2 0 xdut.b2 dc 0 trrandom(2 5p 0 {inoise} 0)
inb3 0 xdut.b3 dc 0 trrandom(2 5p 0 {inoise} 0)
inb4 0 xdut.b4 dc 0 trrandom(2 5p 0 {inoise} 0)
inb5 0 xdut.b5 dc 0 trrandom(2 5p 0 {inoise} 0)
inb6 0 xdut.b6 dc 0 trrandom(2 5p 0 {inoise} 0)
inb7 0 xdut.b7 dc 0 trrandom(2 5p 0 {inoise} 0)

.save v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.a0) v(xdut.b0) v(xdut.a4) v(xdut.b4) v(en) v(vdd) i(vdd)
.tran 2p 30n
.include clock_figures.inc
.end
