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

* first output edge after en, then over the first 20 pulses of ck0 the largest error of a high or
* low time against half a period, the lowest peak and the highest valley
let vth = vsup/2
meas tran ten when v(en)=$&vth rise=1
meas tran tfirst when v(ck0)=$&vth rise=1 td=20n
let first_edge_ns = 1e9*(tfirst - ten)
meas tran tperiod trig v(ck0) val=$&vth rise=5 td=30n targ v(ck0) val=$&vth rise=6 td=30n
let werr = 0
let peakmin = vsup
let valleymax = 0
let k = 1
while k le 20
  meas tran tup when v(ck0)=$&vth rise=$&k td=20n
  meas tran tdown when v(ck0)=$&vth fall=1 td=$&tup
  meas tran peak max v(ck0) from=$&tup to=$&tdown
  let width = abs(tdown - tup - tperiod/2)
  if width gt werr
    let werr = width
  end
  if peak lt peakmin
    let peakmin = peak
  end
  meas tran tnext when v(ck0)=$&vth rise=1 td=$&tdown
  meas tran valley min v(ck0) from=$&tdown to=$&tnext
  if valley gt valleymax
    let valleymax = valley
  end
  let gap = abs(tnext - tdown - tperiod/2)
  if gap gt werr
    let werr = gap
  end
  let k = k + 1
end
let width_err_pct = 100*werr/tperiod
let min_peak_pct = 100*peakmin/vsup
let max_valley_pct = 100*valleymax/vsup

print idd_off_ma out_off_pct first_edge_ns width_err_pct min_peak_pct max_valley_pct
.endc
.end
