ringclock from its operating point, launched by a clockwise current pulse on the line

.include header.spice
.include cells.spice
.include ringclock.sp
.include range.inc

* supply, reference and controls as in the clock benches, enabled from the start
vdd vdd 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg
ven enp 0 {vdd}
ren enp en 50
vlow lowp 0 {low_level}
rlow lowp low 50

xdut vdd 0 en low irefp ck0 ck90 ck180 ck270 ringclock
cl0 ck0 0 50f
cl90 ck90 0 50f
cl180 ck180 0 50f
cl270 ck270 0 50f

* a differential pulse pair at each section, one section delay after the one upstream
* kick of 0.2 mA for 15 ps, about 4 mV on a node
.param kick=0.2m start=0.1n
ika0 0 xdut.a0 pulse(0 {kick} {start+0*delay} 5p 5p 10p 1)
ikb0 xdut.b0 0 pulse(0 {kick} {start+0*delay} 5p 5p 10p 1)
ika1 0 xdut.a1 pulse(0 {kick} {start+1*delay} 5p 5p 10p 1)
ikb1 xdut.b1 0 pulse(0 {kick} {start+1*delay} 5p 5p 10p 1)
ika2 0 xdut.a2 pulse(0 {kick} {start+2*delay} 5p 5p 10p 1)
ikb2 xdut.b2 0 pulse(0 {kick} {start+2*delay} 5p 5p 10p 1)
ika3 0 xdut.a3 pulse(0 {kick} {start+3*delay} 5p 5p 10p 1)
ikb3 xdut.b3 0 pulse(0 {kick} {start+3*delay} 5p 5p 10p 1)
ika4 0 xdut.a4 pulse(0 {kick} {start+4*delay} 5p 5p 10p 1)
ikb4 xdut.b4 0 pulse(0 {kick} {start+4*delay} 5p 5p 10p 1)
ika5 0 xdut.a5 pulse(0 {kick} {start+5*delay} 5p 5p 10p 1)
ikb5 xdut.b5 0 pulse(0 {kick} {start+5*delay} 5p 5p 10p 1)
ika6 0 xdut.a6 pulse(0 {kick} {start+6*delay} 5p 5p 10p 1)
ikb6 xdut.b6 0 pulse(0 {kick} {start+6*delay} 5p 5p 10p 1)
ika7 0 xdut.a7 pulse(0 {kick} {start+7*delay} 5p 5p 10p 1)
ikb7 xdut.b7 0 pulse(0 {kick} {start+7*delay} 5p 5p 10p 1)

.save v(xdut.a0) v(xdut.b0) v(xdut.a4) v(xdut.b4) v(ck0) v(ck90)
.tran 2p 9n

.include ring_figures.inc

.end
