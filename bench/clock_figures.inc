* figures of the whole clock source, over the last 6 ns of the run
.control
run

* window of the last 6 ns
let tstop = time[length(time)-1]
let tsettle = tstop - 6n
meas tran vsup avg v(vdd) from=$&tsettle to=$&tstop
let vth = vsup/2
let tfrom = tsettle
let tto = tstop
.endc
.include outputs.inc
.control

* frequency from ten periods of ck0
meas tran tten trig v(ck0) val=$&vth rise=1 td=$&tsettle targ v(ck0) val=$&vth rise=11 td=$&tsettle
let freq_ghz = 1e-9*10/tten

* tap swing
let tap0 = v(xdut.a0) - v(xdut.b0)
let tap4 = v(xdut.a4) - v(xdut.b4)
meas tran swing0 pp tap0 from=$&tsettle to=$&tstop
meas tran swing4 pp tap4 from=$&tsettle to=$&tstop
let swing_mvpp = 1000*swing0
if swing4 lt swing0
  let swing_mvpp = 1000*swing4
end

* start-up, the last en edge at 50% to the tap differential first at 90% of its final amplitude
meas tran ten when v(en)=$&vth rise=last
let level = 0.45*swing0
meas tran tgrow when tap0=$&level rise=1 td=$&ten
let start_ns = 1e9*(tgrow - ten)

* supply current
meas tran idd avg i(vdd) from=$&tsettle to=$&tstop
let idd_ma = -1000*idd

print freq_ghz clockwise phase_err_deg start_ns swing_mvpp idd_ma out_swing_pct time_err_pct order_ok
print high_min_pct low_max_pct
print lag1 lag2 lag3 lag4
.endc
