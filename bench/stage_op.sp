ringclock_gm operating point and saturation margins at the self-biased ring level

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

* stage, each sense input tied to the drain it controls
xdut da db sa sb nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
rtie_a da sb 1meg
rtie_b db sa 1meg

.control
op
let istage_ma = -i(vstage)*1e3
let level_v = v(da)
let nbias_v = v(nbias)
let vcm_v = v(vcm)
let vcm_offset_mv = (v(vcm) - v(da))*1e3
print istage_ma level_v vcm_v vcm_offset_mv nbias_v

* margins of the gain devices, psp reports pmos values as magnitudes
let overdrive_na_mv = (abs(@n.xdut.xna.nsg13_lv_nmos[vgs]) - abs(@n.xdut.xna.nsg13_lv_nmos[vth]))*1e3
let sat_margin_na_mv = (abs(@n.xdut.xna.nsg13_lv_nmos[vds]) - abs(@n.xdut.xna.nsg13_lv_nmos[vdss]))*1e3
let overdrive_nb_mv = (abs(@n.xdut.xnb.nsg13_lv_nmos[vgs]) - abs(@n.xdut.xnb.nsg13_lv_nmos[vth]))*1e3
let sat_margin_nb_mv = (abs(@n.xdut.xnb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xnb.nsg13_lv_nmos[vdss]))*1e3
let overdrive_pa_mv = (abs(@n.xdut.xpa.nsg13_lv_pmos[vgs]) - abs(@n.xdut.xpa.nsg13_lv_pmos[vth]))*1e3
let sat_margin_pa_mv = (abs(@n.xdut.xpa.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpa.nsg13_lv_pmos[vdss]))*1e3
let overdrive_pb_mv = (abs(@n.xdut.xpb.nsg13_lv_pmos[vgs]) - abs(@n.xdut.xpb.nsg13_lv_pmos[vth]))*1e3
let sat_margin_pb_mv = (abs(@n.xdut.xpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpb.nsg13_lv_pmos[vdss]))*1e3
let min_sat_margin_mv = sat_margin_na_mv
let min_sat_margin_mv = min_sat_margin_mv + (sat_margin_nb_mv lt min_sat_margin_mv)*(sat_margin_nb_mv - min_sat_margin_mv)
let min_sat_margin_mv = min_sat_margin_mv + (sat_margin_pa_mv lt min_sat_margin_mv)*(sat_margin_pa_mv - min_sat_margin_mv)
let min_sat_margin_mv = min_sat_margin_mv + (sat_margin_pb_mv lt min_sat_margin_mv)*(sat_margin_pb_mv - min_sat_margin_mv)
print overdrive_na_mv overdrive_nb_mv overdrive_pa_mv overdrive_pb_mv
print sat_margin_na_mv sat_margin_nb_mv sat_margin_pa_mv sat_margin_pb_mv
print min_sat_margin_mv

* tail
let tail_sat_margin_mv = (@n.xdut.xtail.nsg13_lv_nmos[vds] - @n.xdut.xtail.nsg13_lv_nmos[vdss])*1e3
let tail_v = v(xdut.tail)
print tail_sat_margin_mv tail_v

* enable switches, meant to sit in triode
let switch_p_drop_mv = abs(@n.xdut.xswp.nsg13_lv_pmos[vds])*1e3
let switch_n_drop_mv = abs(@n.xdut.xswn.nsg13_lv_nmos[vds])*1e3
print switch_p_drop_mv switch_n_drop_mv
.endc
.end
