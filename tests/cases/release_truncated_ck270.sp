release figures, first pulse of ck270 cut to 75 ps, of ck0 to 100 ps
.include release_sources.inc
.param on270='first+per*lag270+60p' on0='first+35p'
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
