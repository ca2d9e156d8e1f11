ringclock_core and line from en low, stage current settling after en rises

.include header.spice
.include cells.spice
.include range.inc

* no tap buffers and no kick, so the line moves only in its common mode
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg
ven enp 0 pulse(0 {vdd} 0.2n 50p 50p 100n 200n)
ren enp en 50
vlow lowp 0 {low_level}
rlow lowp low 50
xline a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 0 ringclock_line
xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 irefp en low vdd_core 0 ringclock_core

.save v(en) v(vdd) i(vcore)
.tran 5p 6n

.control
run
let icore = -i(vcore)
meas tran vsup avg v(vdd) from=0 to=0.2n
let vth = vsup/2
meas tran ten when v(en)=$&vth rise=1
meas tran ifinal avg icore from=5.5n to=6n
let target = 0.95*ifinal
meas tran tsettle when icore=$&target rise=1
let enable_ns = (tsettle - ten)*1e9
let current_ma = ifinal*1e3
print enable_ns current_ma
.endc

.end
