release figures, last pulse of ck0 cut to 40 ps, of ck270 to 72.5 ps
.include release_sources.inc
.param off0=15.3n off270=15.52n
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
