ringclock_gm supply current under a large sense swing at 3.1 GHz into the low-range line

.include ../circuit/ringclock_gm.sp
.include ../circuit/ringclock_bias.sp

.param frequency=3.1g
.param cline=1355f
.param lhalf='1/((2*3.14159265*frequency)**2*cline)'
.param rline=346

* supplies and bias
vsupply vdd 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg
ven enp 0 {vdd}
ren enp en 50
xbias irefp en nbias vcm en_int enb vdd 0 ringclock_bias

* 0.6 V pp differential on the sense pair
* the source level follows the drive pair's centre tap, as the sense node of a ring section does
vsmall vdd_small 0 {vdd}
bsa_small psa_small 0 v = v(ct_small) + 0.15*sin(2*pi*frequency*time)
bsb_small psb_small 0 v = v(ct_small) - 0.15*sin(2*pi*frequency*time)
rsa_small psa_small sa_small 20
rsb_small psb_small sb_small 20
xsmall da_small db_small sa_small sb_small nbias irefp vcm en_int enb vdd_small 0 ringclock_gm
rline_small da_small db_small {rline}
la_small da_small ct_small {lhalf}
lb_small db_small ct_small {lhalf}
ca_small da_small 0 {cline}
cb_small db_small 0 {cline}

* 1.2 V pp differential on the sense pair
vlarge vdd_large 0 {vdd}
bsa_large psa_large 0 v = v(ct_large) + 0.3*sin(2*pi*frequency*time)
bsb_large psb_large 0 v = v(ct_large) - 0.3*sin(2*pi*frequency*time)
rsa_large psa_large sa_large 20
rsb_large psb_large sb_large 20
xlarge da_large db_large sa_large sb_large nbias irefp vcm en_int enb vdd_large 0 ringclock_gm
rline_large da_large db_large {rline}
la_large da_large ct_large {lhalf}
lb_large db_large ct_large {lhalf}
ca_large da_large 0 {cline}
cb_large db_large 0 {cline}

.csparam tstart='15/frequency'
.csparam tstop='30/frequency'

.control
save vsmall#branch vlarge#branch da_small db_small da_large db_large sa_small sb_small sa_large sb_large ct_small ct_large
tran 1p $&tstop
* averages over 15 whole periods after the tank has settled
meas tran iavg_small avg vsmall#branch from=$&tstart to=$&tstop
meas tran iavg_large avg vlarge#branch from=$&tstart to=$&tstop
let iavg_ma = -iavg_small*1e3
let iavg_large_ma = -iavg_large*1e3
let sense_small = v(sa_small) - v(sb_small)
let sense_large = v(sa_large) - v(sb_large)
let drive_small = v(da_small) - v(db_small)
let drive_large = v(da_large) - v(db_large)
meas tran sense_small_max max sense_small from=$&tstart to=$&tstop
meas tran sense_small_min min sense_small from=$&tstart to=$&tstop
meas tran sense_large_max max sense_large from=$&tstart to=$&tstop
meas tran sense_large_min min sense_large from=$&tstart to=$&tstop
meas tran drive_small_max max drive_small from=$&tstart to=$&tstop
meas tran drive_small_min min drive_small from=$&tstart to=$&tstop
meas tran drive_large_max max drive_large from=$&tstart to=$&tstop
meas tran drive_large_min min drive_large from=$&tstart to=$&tstop
meas tran level_small avg ct_small from=$&tstart to=$&tstop
meas tran level_large avg ct_large from=$&tstart to=$&tstop
let sense_pp_v = sense_small_max - sense_small_min
let sense_large_pp_v = sense_large_max - sense_large_min
let drive_pp_v = drive_small_max - drive_small_min
let drive_large_pp_v = drive_large_max - drive_large_min
let level_v = level_small
let level_large_v = level_large
print iavg_ma iavg_large_ma sense_pp_v sense_large_pp_v drive_pp_v drive_large_pp_v level_v level_large_v
.endc
.end
