ringclock_buf input offset from the skew between outa and outb

.param freq=4.6g amp=0.15 rline=22 tramp=1n vline=0.6
.param tstop='11n+8/freq'

* supply
vdd vdd 0 {vdd}

* tap pair through the line impedance
bsa sa 0 v='vline+amp*min(time/tramp, 1)*sin(2*pi*freq*time)'
bsb sb 0 v='vline-amp*min(time/tramp, 1)*sin(2*pi*freq*time)'
rsa sa ina {rline}
rsb sb inb {rline}

* enable held high through 50 ohm
ven enp 0 {vdd}
ren enp en 50

xdut ina inb outa outb en vdd 0 ringclock_buf
cla outa 0 50f
clb outb 0 50f

* probe
bdiff diff 0 v='v(ina)-v(inb)'

.save v(outa) v(outb) v(diff)
.tran 1p {tstop}

* an offset moves the rising and falling decisions apart by twice offset over slope
* The last crossings fall 10 ns after the input reaches its amplitude, once every self-bias has settled.
.meas tran tina when v(diff)=0 rise=last
.meas tran tinb when v(diff)=0 fall=last
.meas tran touta when v(outa)='vdd/2' rise=last
.meas tran toutb when v(outb)='vdd/2' rise=last
.meas tran dela param='(touta-tina)-floor((touta-tina)*freq)/freq'
.meas tran delb param='(toutb-tinb)-floor((toutb-tinb)*freq)/freq'
.meas tran skew_ps param='((dela-delb)-floor((dela-delb)*freq+0.5)/freq)*1e12'
.meas tran slope_mv_ps param='6.2831853*freq*2*amp*1e-9'
.meas tran offset_mv param='skew_ps*slope_mv_ps/2'
.end
