ringclock_gm noise into the high-range line and the leeson phase noise estimate

.include ../circuit/ringclock_gm.sp
.include ../circuit/ringclock_bias.sp

.param frequency=4.6g
.param cline=615f
.param lhalf='1/((2*3.14159265*frequency)**2*cline)'
.param rhalf=460
.param vswing_pp=1.8 quality=8 offset=1meg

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

.csparam frequency={frequency}
.csparam vswing_pp={vswing_pp}
.csparam rline='2*rhalf'
.csparam rhalf={rhalf}
.csparam quality={quality}
.csparam offset={offset}

.control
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
let signal_power = (vswing_pp/2)^2/(2*rline)
let pn_1mhz_dbc = 10*log10(2*noise_factor*boltzmann_t/signal_power*(frequency/(2*quality*offset))^2)
print znode_ohm temperature_c noise_factor inode_a_rthz sigma_5ps_ua line_share_pct transistor_share_pct rppd_share_pct pn_1mhz_dbc
.endc
.end
