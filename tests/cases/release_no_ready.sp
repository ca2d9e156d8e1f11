release figures, the ready node is not there
.include release_sources.inc
.control
run
meas tran vsup avg v(vdd) from=1n to=12n
let tfrom = 1n
let tto = 12n
set enable = en
set ready = rdy
set event = enable
.endc
.include ../../bench/release.inc
.end
