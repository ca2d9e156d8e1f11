release figures, all four released at once, in phase
.include release_sources.inc
.param lag90=0 lag180=0 lag270=0
.control
run
meas tran vsup avg v(vdd) from=1n to=12n
let tfrom = 1n
let tto = 12n
set enable = en
set ready = ready
set event = enable
.endc
.include ../../bench/release.inc
.end
