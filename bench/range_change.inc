* figures over the eight periods of ck0 that start 2 ns after low moves
.control
run

let tstop = time[length(time)-1]
meas tran vrun avg v(vdd) from=0 to=$&tstop
let vth = vrun/2
meas tran tlow when v(low)=$&vth cross=1
let tearly = tlow + 2n
meas tran tfirst when v(ck0)=$&vth rise=1 td=$&tearly
meas tran tninth when v(ck0)=$&vth rise=9 td=$&tearly
let freq_early_ghz = 8e-9/(tninth - tfirst)

* The window reaches 1 ps past the first and ninth edges so that both are inside it.
let tfrom = tfirst - 1p
let tto = tninth + 1p
meas tran vsup avg v(vdd) from=$&tfrom to=$&tto
.endc
.include outputs.inc
.control
print freq_early_ghz clockwise phase_err_deg order_ok out_swing_pct time_err_pct
print lag1 lag2 lag3 lag4
.endc
