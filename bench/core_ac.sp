ringclock_core capacitance of every line node, both ranges, enabled at the ring's own working level

.include ../circuit/ringclock_core.sp

* supplies and controls, one core in each range state
vsupply vdd 0 {vdd}
ven enp 0 {vdd}
ren enp en 50
vlow_high lowp_high 0 0
rlow_high lowp_high low_high 50
vlow_low lowp_low 0 {vdd}
rlow_low lowp_low low_low 50
iref_high 0 iref_high dc 100u
rref_high iref_high 0 1meg
iref_low 0 iref_low dc 100u
rref_low iref_low 0 1meg

xhigh ha0 ha1 ha2 ha3 ha4 ha5 ha6 ha7 hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7 iref_high en low_high vdd 0 ringclock_core
xlow la0 la1 la2 la3 la4 la5 la6 la7 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 iref_low en low_low vdd 0 ringclock_core

* line nodes joined for dc through large inductors, as the line joins them, so the stages set their own level
* each node is driven through a large capacitor and is ac ground unless its source is stepped to 1 V
* the 1 Mohm hold gives the joined nodes a dc path at the start of each operating point, which spares the
* solver its gmin stepping, and moves the level by well under a millivolt
.param lbig=1 cbig=1
rhold_high hline hold 1meg
rhold_low lline hold 1meg
vhold hold 0 {vdd/2}
lha0 ha0 hline {lbig}
lha1 ha1 hline {lbig}
lha2 ha2 hline {lbig}
lha3 ha3 hline {lbig}
lha4 ha4 hline {lbig}
lha5 ha5 hline {lbig}
lha6 ha6 hline {lbig}
lha7 ha7 hline {lbig}
lhb0 hb0 hline {lbig}
lhb1 hb1 hline {lbig}
lhb2 hb2 hline {lbig}
lhb3 hb3 hline {lbig}
lhb4 hb4 hline {lbig}
lhb5 hb5 hline {lbig}
lhb6 hb6 hline {lbig}
lhb7 hb7 hline {lbig}
lla0 la0 lline {lbig}
lla1 la1 lline {lbig}
lla2 la2 lline {lbig}
lla3 la3 lline {lbig}
lla4 la4 lline {lbig}
lla5 la5 lline {lbig}
lla6 la6 lline {lbig}
lla7 la7 lline {lbig}
llb0 lb0 lline {lbig}
llb1 lb1 lline {lbig}
llb2 lb2 lline {lbig}
llb3 lb3 lline {lbig}
llb4 lb4 lline {lbig}
llb5 lb5 lline {lbig}
llb6 lb6 lline {lbig}
llb7 lb7 lline {lbig}

cha0 ha0 dha0 {cbig}
cha1 ha1 dha1 {cbig}
cha2 ha2 dha2 {cbig}
cha3 ha3 dha3 {cbig}
cha4 ha4 dha4 {cbig}
cha5 ha5 dha5 {cbig}
cha6 ha6 dha6 {cbig}
cha7 ha7 dha7 {cbig}
chb0 hb0 dhb0 {cbig}
chb1 hb1 dhb1 {cbig}
chb2 hb2 dhb2 {cbig}
chb3 hb3 dhb3 {cbig}
chb4 hb4 dhb4 {cbig}
chb5 hb5 dhb5 {cbig}
chb6 hb6 dhb6 {cbig}
chb7 hb7 dhb7 {cbig}
cla0 la0 dla0 {cbig}
cla1 la1 dla1 {cbig}
cla2 la2 dla2 {cbig}
cla3 la3 dla3 {cbig}
cla4 la4 dla4 {cbig}
cla5 la5 dla5 {cbig}
cla6 la6 dla6 {cbig}
cla7 la7 dla7 {cbig}
clb0 lb0 dlb0 {cbig}
clb1 lb1 dlb1 {cbig}
clb2 lb2 dlb2 {cbig}
clb3 lb3 dlb3 {cbig}
clb4 lb4 dlb4 {cbig}
clb5 lb5 dlb5 {cbig}
clb6 lb6 dlb6 {cbig}
clb7 lb7 dlb7 {cbig}

vha0 dha0 0 dc 0 ac 0
vha1 dha1 0 dc 0 ac 0
vha2 dha2 0 dc 0 ac 0
vha3 dha3 0 dc 0 ac 0
vha4 dha4 0 dc 0 ac 0
vha5 dha5 0 dc 0 ac 0
vha6 dha6 0 dc 0 ac 0
vha7 dha7 0 dc 0 ac 0
vhb0 dhb0 0 dc 0 ac 0
vhb1 dhb1 0 dc 0 ac 0
vhb2 dhb2 0 dc 0 ac 0
vhb3 dhb3 0 dc 0 ac 0
vhb4 dhb4 0 dc 0 ac 0
vhb5 dhb5 0 dc 0 ac 0
vhb6 dhb6 0 dc 0 ac 0
vhb7 dhb7 0 dc 0 ac 0
vla0 dla0 0 dc 0 ac 0
vla1 dla1 0 dc 0 ac 0
vla2 dla2 0 dc 0 ac 0
vla3 dla3 0 dc 0 ac 0
vla4 dla4 0 dc 0 ac 0
vla5 dla5 0 dc 0 ac 0
vla6 dla6 0 dc 0 ac 0
vla7 dla7 0 dc 0 ac 0
vlb0 dlb0 0 dc 0 ac 0
vlb1 dlb1 0 dc 0 ac 0
vlb2 dlb2 0 dc 0 ac 0
vlb3 dlb3 0 dc 0 ac 0
vlb4 dlb4 0 dc 0 ac 0
vlb5 dlb5 0 dc 0 ac 0
vlb6 dlb6 0 dc 0 ac 0
vlb7 dlb7 0 dc 0 ac 0

.nodeset v(hline)=0.55 v(lline)=0.55

.control
save hline lline vha0#branch vha1#branch vha2#branch vha3#branch vha4#branch vha5#branch vha6#branch vha7#branch vhb0#branch vhb1#branch vhb2#branch vhb3#branch vhb4#branch vhb5#branch vhb6#branch vhb7#branch vla0#branch vla1#branch vla2#branch vla3#branch vla4#branch vla5#branch vla6#branch vla7#branch vlb0#branch vlb1#branch vlb2#branch vlb3#branch vlb4#branch vlb5#branch vlb6#branch vlb7#branch
op
let level_high_v = v(hline)
let level_low_v = v(lline)
print level_high_v level_low_v

* one node at a time, every other node at ac ground; high range read at 4.6 GHz, low range at 3.1 GHz
* the running sums and extremes are kept as strings because each ac run opens a new plot
set sum_high = 0
set sum_low = 0
set sum_inner_high = 0
set sum_inner_low = 0
set min_high = 1e9
set max_high = 0
set min_low = 1e9
set max_low = 0
set min_inner_high = 1e9
set max_inner_high = 0
set min_inner_low = 1e9
set max_inner_low = 0
set count = 0
foreach node a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  alter vh$node acmag=1
  alter vl$node acmag=1
  ac lin 3 3.1g 6.1g
  let c_high = imag(-i(vh$node))[1]/(2*pi*4.6e9)*1e15
  let c_low = imag(-i(vl$node))[0]/(2*pi*3.1e9)*1e15
  echo "c_high_{$node}_ff = $&c_high"
  echo "c_low_{$node}_ff = $&c_low"
  let position = $count + 1
  set count = "$&position"
  let inner = (position ne 8) * (position ne 16)
  let value = $sum_high + c_high
  set sum_high = "$&value"
  let value = $sum_low + c_low
  set sum_low = "$&value"
  let value = $sum_inner_high + inner*c_high
  set sum_inner_high = "$&value"
  let value = $sum_inner_low + inner*c_low
  set sum_inner_low = "$&value"
  let value = min($min_high, c_high)
  set min_high = "$&value"
  let value = max($max_high, c_high)
  set max_high = "$&value"
  let value = min($min_low, c_low)
  set min_low = "$&value"
  let value = max($max_low, c_low)
  set max_low = "$&value"
  let value = $min_inner_high + inner*(min($min_inner_high, c_high) - $min_inner_high)
  set min_inner_high = "$&value"
  let value = $max_inner_high + inner*(max($max_inner_high, c_high) - $max_inner_high)
  set max_inner_high = "$&value"
  let value = $min_inner_low + inner*(min($min_inner_low, c_low) - $min_inner_low)
  set min_inner_low = "$&value"
  let value = $max_inner_low + inner*(max($max_inner_low, c_low) - $max_inner_low)
  set max_inner_low = "$&value"
  alter vh$node acmag=0
  alter vl$node acmag=0
end

* a7 and b7 also carry the crossover return, so the other 14 nodes are summarised apart and the
* crossover figure is the mean excess of a7 and b7 over them
let c_high_mean_ff = $sum_high/16
let c_high_max_ff = $max_high
let c_high_spread_ff = $max_high - $min_high
let c_low_mean_ff = $sum_low/16
let c_low_max_ff = $max_low
let c_low_spread_ff = $max_low - $min_low
let c_high_inner_mean_ff = $sum_inner_high/14
let c_high_inner_spread_ff = $max_inner_high - $min_inner_high
let c_high_crossover_ff = ($sum_high - $sum_inner_high)/2 - c_high_inner_mean_ff
let c_low_inner_mean_ff = $sum_inner_low/14
let c_low_inner_spread_ff = $max_inner_low - $min_inner_low
let c_low_crossover_ff = ($sum_low - $sum_inner_low)/2 - c_low_inner_mean_ff
print c_high_mean_ff c_high_max_ff c_high_spread_ff c_high_inner_mean_ff c_high_inner_spread_ff c_high_crossover_ff
print c_low_mean_ff c_low_max_ff c_low_spread_ff c_low_inner_mean_ff c_low_inner_spread_ff c_low_crossover_ff
.endc

.end
