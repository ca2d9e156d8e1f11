release figures, ready rises before ck270 is released
.include release_sources.inc
.param readyrise=4n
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
