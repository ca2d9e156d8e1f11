release figures, clean stop in order
.include release_sources.inc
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
