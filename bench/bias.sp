ringclock_bias enable settling into eight gain stages

.include ../circuit/ringclock_gm.sp
.include ../circuit/ringclock_bias.sp

.param cline=1355f

* supplies and bench reference
vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg

* en through 50 ohm, rises at 2 ns and falls at 102 ns
ven enp 0 pulse(0 {vdd} 2n 50p 50p 100n 200n)
ren enp en 50
xbias irefp en nbias vcm en_int enb vdd 0 ringclock_bias

* eight stages, each inverter diode-connected through its own sense input, low-range line capacitance on every node
xgm0 a0 b0 b0 a0 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm1 a1 b1 b1 a1 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm2 a2 b2 b2 a2 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm3 a3 b3 b3 a3 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm4 a4 b4 b4 a4 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm5 a5 b5 b5 a5 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm6 a6 b6 b6 a6 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
xgm7 a7 b7 b7 a7 nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
ca0 a0 0 {cline}
ca1 a1 0 {cline}
ca2 a2 0 {cline}
ca3 a3 0 {cline}
ca4 a4 0 {cline}
ca5 a5 0 {cline}
ca6 a6 0 {cline}
ca7 a7 0 {cline}
cb0 b0 0 {cline}
cb1 b1 0 {cline}
cb2 b2 0 {cline}
cb3 b3 0 {cline}
cb4 b4 0 {cline}
cb5 b5 0 {cline}
cb6 b6 0 {cline}
cb7 b7 0 {cline}

.csparam vdd_half='vdd/2'

.control
save en en_int enb nbias a0 vstage#branch vsupply#branch
tran 5p 106n
let istage = -vstage#branch/8
meas tran istage_final avg istage from=90n to=100n
meas tran ioff avg istage from=1n to=1.9n
meas tran ten_start when v(en)=$&vdd_half rise=1

* the current overshoots well past its final value, so ten is the last exit from a 5% band
let target = ioff + 0.95*(istage_final - ioff)
meas tran first_end when istage=$&target rise=1
let outside = (abs(istage - istage_final) gt 0.05*istage_final) and (time lt 100n)
let ten_ns = (vecmax(outside*time) - ten_start)*1e9
let first_cross_ns = (first_end - ten_start)*1e9
meas tran istage_peak max istage from=2n to=100n
let stage_final_ma = istage_final*1e3
let stage_off_ua = ioff*1e6
let overshoot_pct = (istage_peak/istage_final - 1)*100

* enb must switch before en_int on both edges
meas tran tint_rise when v(en_int)=$&vdd_half rise=1
meas tran tenb_fall when v(enb)=$&vdd_half fall=1
meas tran tint_fall when v(en_int)=$&vdd_half fall=1
meas tran tenb_rise when v(enb)=$&vdd_half rise=1
let enb_lead_on_ps = (tint_rise - tenb_fall)*1e12
let enb_lead_off_ps = (tint_fall - tenb_rise)*1e12
print ten_ns first_cross_ns stage_final_ma stage_off_ua overshoot_pct enb_lead_on_ps enb_lead_off_ps
.endc
.end
