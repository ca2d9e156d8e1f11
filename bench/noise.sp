ringclock_gm noise into the high-range line and the leeson phase noise estimate

.include ../circuit/ringclock_gm.sp
.include ../circuit/ringclock_bias.sp

.param frequency=4.6g
.param cline=615f
.param lhalf='1/((2*3.14159265*frequency)**2*cline)'
.param rhalf=460
.param quality=8 offset=1meg

* supplies and bias
vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
iref 0 irefp dc 100u
rref irefp 0 1meg
ven enp 0 {vdd}
ren enp en 50
xbias irefp en nbias vcm en_int enb vdd 0 ringclock_bias

* stage between two line sections, all four nodes tied at dc through the tank inductors
xdut da db sa sb nbias irefp vcm en_int enb vdd_stage 0 ringclock_gm
cground ct 0 1u

* drive section, half of the line's parallel resistance per conductor
ra da ct {rhalf}
rb db ct {rhalf}
la da ct {lhalf}
lb db ct {lhalf}
ca da 0 {cline}
cb db 0 {cline}

* sense section, its resistance is left quiet because the upstream section's noise is that node's own
rsa sa ct {rhalf} noisy=0
rsb sb ct {rhalf} noisy=0
lsa sa ct {lhalf}
lsb sb ct {lhalf}
csa sa 0 {cline}
csb sb 0 {cline}

* current input, so the input-referred noise is the node's noise current
iprobe 0 da dc 0 ac 1

* large-signal copy for the swing: the same stage on one section, sensing the section that it drives
* The load is the section's resistance times cos(22.5 degrees), the share of a ring stage's current that is in
* phase with its drain node. The copy has its own supply and bias, so it adds no noise at da.
* The tank keeps the copy close to a sine. The ring's taps carry a third harmonic, so their peak-to-peak swing
* (osc_high.swing_mvpp) is about 14% below the fundamental that the estimate needs.
vloop vdd_loop 0 {vdd}
iref_loop 0 irefp_loop dc 100u
rref_loop irefp_loop 0 1meg
ven_loop enp_loop 0 {vdd}
ren_loop enp_loop en_loop 50
xbias_loop irefp_loop en_loop nbias_loop vcm_loop en_int_loop enb_loop vdd_loop 0 ringclock_bias
xloop oa ob oa ob nbias_loop irefp_loop vcm_loop en_int_loop enb_loop vdd_loop 0 ringclock_gm
cground_loop ot 0 1u
roa oa ot {rhalf*cos(3.14159265/8)}
rob ob ot {rhalf*cos(3.14159265/8)}
loa oa ot {lhalf}
lob ob ot {lhalf}
coa oa 0 {cline}
cob ob 0 {cline}
ikick_loop 0 oa pulse(0 100u 0.1n 10p 10p 50p 1)

.csparam frequency={frequency}
.csparam rline='2*rhalf'
.csparam rhalf={rhalf}
.csparam quality={quality}
.csparam offset={offset}

.control
* swing at which the loop copy settles, over its last 2 ns against the 2 ns before
tran 2p 10n
set large_signal = $curplot
let loop = v(oa) - v(ob)
meas tran loop_early pp loop from=6n to=8n
meas tran loop_late pp loop from=8n to=10n

noise v(da) iprobe lin 1 $&frequency $&frequency 1
setplot noise1
let vout = onoise_spectrum
let vline = onoise_ra
let vrppd = sqrt(onoise_n.xdut.xra.nr1^2 + onoise_n.xdut.xrb.nr1^2)

let inode_a_rthz = inoise_spectrum
let znode = vout/inode_a_rthz

* kT from the line resistance's own contribution, so no temperature is assumed
let boltzmann_t = vline^2*rhalf/(4*znode^2)
let temperature_c = boltzmann_t/1.380649e-23 - 273.15
let noise_factor = (vout/vline)^2
let sigma_5ps_ua = inode_a_rthz*sqrt(1/(2*5e-12))*1e6
let rppd_share_pct = (vrppd/vout)^2*100
let line_share_pct = (vline/vout)^2*100
let transistor_share_pct = 100 - line_share_pct - rppd_share_pct
let znode_ohm = znode

* Leeson estimate from the stage's .noise at its operating point and the line Q
* ngspice has no periodic noise analysis, so the stage's noise is not averaged over the cycle.
let swing_used = {$large_signal}.loop_late
let swing_used_mvpp = 1000*swing_used
let signal_power = (swing_used/2)^2/(2*rline)
let pn_1mhz_dbc = 10*log10(2*noise_factor*boltzmann_t/signal_power*(frequency/(2*quality*offset))^2)
print znode_ohm temperature_c noise_factor inode_a_rthz sigma_5ps_ua line_share_pct transistor_share_pct rppd_share_pct
print swing_used_mvpp pn_1mhz_dbc
.endc
.end
