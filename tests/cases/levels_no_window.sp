levels of a complementary pair, no window given
vdd vdd 0 1.2
va outa 0 pulse(0 1.2 0 20p 20p 105p 250p)
vb outb 0 pulse(1.2 0.06 0 20p 20p 105p 250p)
.tran 1p 17n
.control
run

let tto = 16n
meas tran vsup avg v(vdd) from=10n to=16n
set outputs = ( outa outb )
.endc
.include ../../bench/levels.inc
.control
print high_min_pct low_max_pct out_swing_pct time_err_pct period pulses
.endc
.end
