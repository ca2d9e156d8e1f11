* figures of the whole clock source, over the last 6 ns of the run
.control
run

* windows end with the run, the start is taken from the last en edge
let tstop = time[length(time)-1]
let tsettle = tstop - 6n
let tedges = tstop - 4n
meas tran vsup avg v(vdd) from=$&tsettle to=$&tstop
let vth = vsup/2

* frequency from ten periods of ck0
meas tran tten trig v(ck0) val=$&vth rise=1 td=$&tsettle targ v(ck0) val=$&vth rise=11 td=$&tsettle
let period = tten/10
let freq_ghz = 1e-9/period

* mean of the first and fourth rising edge of each phase
meas tran e0a when v(ck0)=$&vth rise=1 td=$&tedges
meas tran e0b when v(ck0)=$&vth rise=4 td=$&tedges
meas tran e90a when v(ck90)=$&vth rise=1 td=$&tedges
meas tran e90b when v(ck90)=$&vth rise=4 td=$&tedges
meas tran e180a when v(ck180)=$&vth rise=1 td=$&tedges
meas tran e180b when v(ck180)=$&vth rise=4 td=$&tedges
meas tran e270a when v(ck270)=$&vth rise=1 td=$&tedges
meas tran e270b when v(ck270)=$&vth rise=4 td=$&tedges
let e0 = (e0a + e0b)/2
let e90 = (e90a + e90b)/2
let e180 = (e180a + e180b)/2
let e270 = (e270a + e270b)/2

* adjacent lags in degrees, folded into one period
let lag1 = (e90 - e0)/period
let lag2 = (e180 - e90)/period
let lag3 = (e270 - e180)/period
let lag4 = (e0 - e270)/period
let lag1 = 360*(lag1 - floor(lag1))
let lag2 = 360*(lag2 - floor(lag2))
let lag3 = 360*(lag3 - floor(lag3))
let lag4 = 360*(lag4 - floor(lag4))
let clockwise = (lag1 gt 0) and (lag1 lt 180) and (lag2 gt 0) and (lag2 lt 180) and (lag3 gt 0) and (lag3 lt 180) and (lag4 gt 0) and (lag4 lt 180)
compose errors values $&lag1 $&lag2 $&lag3 $&lag4
let phase_err_deg = vecmax(abs(errors - 90))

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

* supply current and output swing
meas tran idd avg i(vdd) from=$&tsettle to=$&tstop
let idd_ma = -1000*idd
meas tran out0 pp v(ck0) from=$&tsettle to=$&tstop
meas tran out90 pp v(ck90) from=$&tsettle to=$&tstop
meas tran out180 pp v(ck180) from=$&tsettle to=$&tstop
meas tran out270 pp v(ck270) from=$&tsettle to=$&tstop
compose outputs values $&out0 $&out90 $&out180 $&out270
let out_swing_pct = 100*vecmin(outputs)/vsup

print freq_ghz clockwise phase_err_deg start_ns swing_mvpp idd_ma out_swing_pct
print lag1 lag2 lag3 lag4
.endc
