ringclock_core admittance of its line nodes to a travelling wave, both directions and both ranges

.include header.spice
.include cells.spice

.subckt core_mode iref en low vdd vss dir=1
xcore a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 iref en low vdd vss ringclock_core

* dc joins as the line makes them, ac drive through large capacitors
rhold join hold 1meg
vhold hold vss {vdd/2}
la0 a0 join 1
la1 a1 join 1
la2 a2 join 1
la3 a3 join 1
la4 a4 join 1
la5 a5 join 1
la6 a6 join 1
la7 a7 join 1
lb0 b0 join 1
lb1 b1 join 1
lb2 b2 join 1
lb3 b3 join 1
lb4 b4 join 1
lb5 b5 join 1
lb6 b6 join 1
lb7 b7 join 1
ca0 a0 da0 1
ca1 a1 da1 1
ca2 a2 da2 1
ca3 a3 da3 1
ca4 a4 da4 1
ca5 a5 da5 1
ca6 a6 da6 1
ca7 a7 da7 1
cb0 b0 db0 1
cb1 b1 db1 1
cb2 b2 db2 1
cb3 b3 db3 1
cb4 b4 db4 1
cb5 b5 db5 1
cb6 b6 db6 1
cb7 b7 db7 1

* clockwise wave for dir=1: each section lags its upstream neighbour by 22.5 degrees, b opposes a
va0 da0 vss dc 0 ac 1 {-0*22.5*dir}
va1 da1 vss dc 0 ac 1 {-1*22.5*dir}
va2 da2 vss dc 0 ac 1 {-2*22.5*dir}
va3 da3 vss dc 0 ac 1 {-3*22.5*dir}
va4 da4 vss dc 0 ac 1 {-4*22.5*dir}
va5 da5 vss dc 0 ac 1 {-5*22.5*dir}
va6 da6 vss dc 0 ac 1 {-6*22.5*dir}
va7 da7 vss dc 0 ac 1 {-7*22.5*dir}
vb0 db0 vss dc 0 ac 1 {180-0*22.5*dir}
vb1 db1 vss dc 0 ac 1 {180-1*22.5*dir}
vb2 db2 vss dc 0 ac 1 {180-2*22.5*dir}
vb3 db3 vss dc 0 ac 1 {180-3*22.5*dir}
vb4 db4 vss dc 0 ac 1 {180-4*22.5*dir}
vb5 db5 vss dc 0 ac 1 {180-5*22.5*dir}
vb6 db6 vss dc 0 ac 1 {180-6*22.5*dir}
vb7 db7 vss dc 0 ac 1 {180-7*22.5*dir}
.ends

* one core in each range state and direction, with its own supply for the stage current
vdd_hcw vdd_hcw 0 {vdd}
vdd_hccw vdd_hccw 0 {vdd}
vdd_lcw vdd_lcw 0 {vdd}
vdd_lccw vdd_lccw 0 {vdd}
ven enp 0 {vdd}
ren enp en 50
vlow_high lowp_high 0 0
rlow_high lowp_high low_high 50
vlow_low lowp_low 0 {vdd}
rlow_low lowp_low low_low 50
iref_hcw 0 iref_hcw dc 100u
iref_hccw 0 iref_hccw dc 100u
iref_lcw 0 iref_lcw dc 100u
iref_lccw 0 iref_lccw dc 100u
rref_hcw iref_hcw 0 1meg
rref_hccw iref_hccw 0 1meg
rref_lcw iref_lcw 0 1meg
rref_lccw iref_lccw 0 1meg

xhcw iref_hcw en low_high vdd_hcw 0 core_mode dir=1
xhccw iref_hccw en low_high vdd_hccw 0 core_mode dir=-1
xlcw iref_lcw en low_low vdd_lcw 0 core_mode dir=1
xlccw iref_lccw en low_low vdd_lccw 0 core_mode dir=-1

.nodeset v(xhcw.join)=0.55 v(xhccw.join)=0.55 v(xlcw.join)=0.55 v(xlccw.join)=0.55

.control
op
let current_high_ma = -i(vdd_hcw)*1e3
let current_low_ma = -i(vdd_lcw)*1e3
let level_high_v = v(xhcw.join)
let level_low_v = v(xlcw.join)
let iref_ua = @iref_hcw[dc]*1e6
print current_high_ma current_low_ma level_high_v level_low_v iref_ua

* mean admittance of the sixteen nodes, each range at the centre of its window
* the frequencies are control variables, because each ac run opens a plot of its own
set high_ghz = 4.6
set low_ghz = 3.1
echo "frequency_high_ghz = $high_ghz"
echo "frequency_low_ghz = $low_ghz"
ac lin 1 {$high_ghz}g {$high_ghz}g
let y_hcw = 0
let y_hccw = 0
foreach node a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  let y_hcw = y_hcw - i(v.xhcw.v$node)/v(xhcw.$node)/16
  let y_hccw = y_hccw - i(v.xhccw.v$node)/v(xhccw.$node)/16
end
let g_cw_high_ms = real(y_hcw)*1e3
let c_cw_high_ff = imag(y_hcw)/(2*pi*$high_ghz*1e9)*1e15
let g_ccw_high_ms = real(y_hccw)*1e3
let c_ccw_high_ff = imag(y_hccw)/(2*pi*$high_ghz*1e9)*1e15
print g_cw_high_ms c_cw_high_ff g_ccw_high_ms c_ccw_high_ff

ac lin 1 {$low_ghz}g {$low_ghz}g
let y_lcw = 0
let y_lccw = 0
foreach node a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  let y_lcw = y_lcw - i(v.xlcw.v$node)/v(xlcw.$node)/16
  let y_lccw = y_lccw - i(v.xlccw.v$node)/v(xlccw.$node)/16
end
let g_cw_low_ms = real(y_lcw)*1e3
let c_cw_low_ff = imag(y_lcw)/(2*pi*$low_ghz*1e9)*1e15
let g_ccw_low_ms = real(y_lccw)*1e3
let c_ccw_low_ff = imag(y_lccw)/(2*pi*$low_ghz*1e9)*1e15
print g_cw_low_ms c_cw_low_ff g_ccw_low_ms c_ccw_low_ff
.endc

.end
