ringclock_buf input capacitance, delay, skew, settled output levels and current

.param freq=4.6g amp=0.15 rline=22 tramp=1n vline=0.6
.param tfrom=11n tto='tfrom+24/freq'

* supply
vdd vdd 0 {vdd}

* tap pair through the line impedance
* The amplitude ramps up like the ring's start, so the coupling capacitors hold no differential charge.
bsa sa 0 v='vline+amp*min(time/tramp, 1)*sin(2*pi*freq*time)'
bsb sb 0 v='vline-amp*min(time/tramp, 1)*sin(2*pi*freq*time)'
rsa sa sensea {rline}
rsb sb senseb {rline}
vsensea sensea ina 0
vsenseb senseb inb 0

* enable held high through 50 ohm
ven enp 0 {vdd}
ren enp en 50

xdut ina inb outa outb en vdd 0 ringclock_buf
cla outa 0 50f
clb outb 0 50f

* probes
bdiff diff 0 v='v(ina)-v(inb)'
bproduct product 0 v='1e3*i(vsensea)*1e-9*ddt(v(ina))'
bnorm norm 0 v='(1e-9*ddt(v(ina)))^2'

.save v(outa) v(outb) v(diff) v(product) v(norm) v(vdd) i(vdd)
.csparam tfrom={tfrom}
.csparam tto={tto}
.tran 1p {tto+0.1n}

* input capacitance from the current in phase with dv/dt
.meas tran qproduct integ v(product) from={tfrom} to={tto}
.meas tran qnorm integ v(norm) from={tfrom} to={tto}
.meas tran cin_ff param='1e3*qproduct/qnorm'

* delays from the last crossings, folded into one period
.meas tran tina when v(diff)=0 rise=last
.meas tran tinb when v(diff)=0 fall=last
.meas tran touta when v(outa)='vdd/2' rise=last
.meas tran toutb when v(outb)='vdd/2' rise=last
.meas tran dela param='(touta-tina)-floor((touta-tina)*freq)/freq'
.meas tran delb param='(toutb-tinb)-floor((toutb-tinb)*freq)/freq'
.meas tran delay_ps param='dela*1e12'
.meas tran skew_ps param='((dela-delb)-floor((dela-delb)*freq+0.5)/freq)*1e12'

* current
.meas tran isupply avg i(vdd) from={tfrom} to={tto}
.meas tran idd_ma param='-1e3*isupply'

.control
run
meas tran vsup avg v(vdd) from=$&tfrom to=$&tto
set outputs = ( outa outb )
.endc
.include levels.inc
.control
if levels_failed
  echo error: buf: output levels not measured
else
  print high_min_pct low_max_pct out_swing_pct time_err_pct
end

* Batch mode would otherwise run the deck's analysis again and fail its .meas lines on the second pass.
quit
.endc
.end
