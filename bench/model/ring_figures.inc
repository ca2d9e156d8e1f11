* figures of the ring from its clockwise kick
.control
run

let tap0 = v(xdut.a0) - v(xdut.b0)
let tap4 = v(xdut.a4) - v(xdut.b4)

* growth from one period to the next while the wave is still small, after the pulse train has passed
meas tran early pp tap0 from=$&early_from to=$&early_to
meas tran later pp tap0 from=$&early_to to=$&later_to
let growth_per_ns = ln(later/early)/(later_to - early_to)*1e-9

* frequency over eight periods of the tap differential, from 5 ns
meas tran tfirst when tap0=0 rise=1 td=5n
meas tran tlast when tap0=0 rise=9 td=5n
let freq_ghz = 8/(tlast - tfirst)*1e-9

* tap 4 lags tap 0 by a quarter period when the wave runs clockwise
meas tran tquarter when tap4=0 rise=1 td=$&tfirst
let lag_deg = 360*(tquarter - tfirst)*freq_ghz*1e9
meas tran swing pp tap0 from=5n to=9n
let swing_mvpp = swing*1e3
print freq_ghz lag_deg swing_mvpp growth_per_ns
.endc
