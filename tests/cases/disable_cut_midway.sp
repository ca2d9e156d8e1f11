release figures, one high of ck0 cut to 50 ps well before the stop
.include release_sources.inc
.param cut=1 cutfrom=13.06n cutto=13.2n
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
