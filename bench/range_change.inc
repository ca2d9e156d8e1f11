* frequency over the eight periods of ck0 that start 2 ns after low moves
.control
meas tran tlow when v(low)=$&vth cross=1
let tearly = tlow + 2n
meas tran teight trig v(ck0) val=$&vth rise=1 td=$&tearly targ v(ck0) val=$&vth rise=9 td=$&tearly
let freq_early_ghz = 8e-9/teight
print freq_early_ghz
.endc
