levels of a complementary pair over a window with two rising edges of outa
vdd vdd 0 1.2
va outa 0 pulse(0 1.2 0 20p 20p 105p 250p)
vb outb 0 pulse(1.2 0.06 0 20p 20p 105p 250p)
.tran 1p 17n
.control
run
let tfrom = 10.005n
let tto = 10.3n
meas tran vsup avg v(vdd) from=10.005n to=10.3n
set outputs = ( outa outb )
.endc
.include ../../bench/levels.inc
.control
print high_min_pct low_max_pct out_swing_pct time_err_pct period pulses
.endc
.end
