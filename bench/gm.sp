ringclock_gm small-signal transconductance and capacitance at the ring operating point

.include ../circuit/ringclock_gm.sp
.include ../circuit/ringclock_bias.sp

* supplies and bias
vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg
ven enp 0 {vdd}
ren enp en 50
xbias irefp en nbias vcm en_int enb vdd 0 ringclock_bias

* stage, each sense input tied at dc to the drain it controls
xdut da db sa sb nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
ltie_a da sb 1m
ltie_b db sa 1m

* differential sense drive
vsa psa 0 dc 0 ac 0.5
vsb psb 0 dc 0 ac 0.5 180
rsa psa msa 10
rsb psb msb 10
csa msa sa 1u
csb msb sb 1u

* drive pair held at ac ground, sources also drive it for the output admittance
vda mda 0 dc 0 ac 0
vdb mdb 0 dc 0 ac 0
cda da mda 1u
cdb db mdb 1u

.control
save sa sb da vda#branch vsa#branch vstage#branch
op
let idc_ma = -i(vstage)*1e3
print idc_ma

* sense driven, drive held
* lin 2 returns a single point here, so a third point at 6.1 GHz is carried along
* gneg is the current the stage pushes into da per volt of (sa - sb)/2, the swing of one sense conductor
ac lin 3 3.1g 6.1g
let omega = 2*pi*frequency
let gneg = real(i(vda)/((v(sa) - v(sb))/2))*1e3
let ysense = -i(vsa)/v(sa)
let csense = imag(ysense)/omega*1e15
let gneg_low_ms = gneg[0]
let gneg_high_ms = gneg[1]
let csense_low_ff = real(csense[0])
let csense_high_ff = real(csense[1])
* differential negative conductance with the 22.5 degree section lag, (gmn + gmp)/2 cos(22.5)
let gdiff_low_ms = 0.5*cos(22.5*pi/180)*gneg_low_ms
print gneg_low_ms gneg_high_ms gdiff_low_ms csense_low_ff csense_high_ff

* drive driven, sense held
alter @vsa[acmag] = 0
alter @vsb[acmag] = 0
alter @vda[acmag] = 1
ac lin 3 3.1g 6.1g
let omega = 2*pi*frequency
let ydrive = -i(vda)/v(da)
let cdrive = imag(ydrive)/omega*1e15
let gout = real(ydrive)*1e3
let cdrive_low_ff = real(cdrive[0])
let cdrive_high_ff = real(cdrive[1])
let gout_high_ms = gout[1]
let cstage_low_ff = cdrive_low_ff + ac1.csense_low_ff
let cstage_high_ff = cdrive_high_ff + ac1.csense_high_ff
print cdrive_low_ff cdrive_high_ff gout_high_ms cstage_low_ff cstage_high_ff
.endc
.end
