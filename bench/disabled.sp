ringclock disabled, then enabled: output level, supply current and the first edges

.param range=0

* supply and bench reference
vdd vdd 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg

* controls through 50 ohm, en rises at 20 ns once the disabled state has settled
ven enp 0 pulse(0 {vdd} 20n 50p 50p 100n 200n)
ren enp en 50
vlow lowp 0 {range*vdd}
rlow lowp low 50

.include ../circuit/ringclock.sp
xdut vdd 0 en low irefp ck0 ck90 ck180 ck270 ringclock
cl0 ck0 0 50f
cl90 ck90 0 50f
cl180 ck180 0 50f
cl270 ck270 0 50f

.include line_noise.inc

.save v(ck0) v(ck90) v(ck180) v(ck270) v(xdut.a0) v(xdut.b0) v(en) v(vdd) i(vdd)
.tran 2p 40n

.control
run

* disabled state, over the last 5 ns before en
meas tran vsup avg v(vdd) from=14n to=19n
meas tran idis avg i(vdd) from=14n to=19n
let idd_off_ma = -1000*idis
meas tran hi0 max v(ck0) from=14n to=19n
meas tran hi90 max v(ck90) from=14n to=19n
meas tran hi180 max v(ck180) from=14n to=19n
meas tran hi270 max v(ck270) from=14n to=19n
compose levels values $&hi0 $&hi90 $&hi180 $&hi270
let out_off_pct = 100*vecmax(levels)/vsup

print idd_off_ma out_off_pct

* first pulses after en on all four outputs, without a ready pin
let tfrom = 19n
let tto = 40n
set enable = en
set ready = none
set event = enable
.endc
.include release.inc
.end
