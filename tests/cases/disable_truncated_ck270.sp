release figures, last pulse of ck270 cut to 67.5 ps, of ck0 to 100 ps
.include release_sources.inc
.param off0=15.36n off270=15.515n
.control
run
meas tran vsup avg v(vdd) from=12n to=17n
let tfrom = 12n
let tto = 17n
set enable = en
set ready = ready
set event = disable
.endc
.include ../../bench/release.inc
.end
