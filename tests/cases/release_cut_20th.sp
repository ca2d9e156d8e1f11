release figures, the 20th high of ck0 after the last release at 70%
.include release_sources.inc
.param cut=0.3 cutfrom=9.99n cutto=10.15n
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
