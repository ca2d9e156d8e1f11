* growth of the clockwise wave and of the in-phase modes after the kicks on section 0, in the linear range
* The deck scales its kicks by the parameter kick and starts them at tkick. The run is repeated with kick=2
* as a transient of its own, so that a reading that does not double with the kick shows in kick_ratio.
.csparam tkick={tkick}
.control
run
set single = $curplot
alterparam kick=2
reset
run
set double = $curplot

foreach plot $single $double
  setplot $plot

* in-phase patterns that the stages can feed: 180 and 135 degrees a section
* the second harmonic of the wave is in phase too, but at 45 degrees a section, so it drops out here
  let c0 = v(xdut.a0) + v(xdut.b0)
  let c1 = v(xdut.a1) + v(xdut.b1)
  let c2 = v(xdut.a2) + v(xdut.b2)
  let c3 = v(xdut.a3) + v(xdut.b3)
  let c4 = v(xdut.a4) + v(xdut.b4)
  let c5 = v(xdut.a5) + v(xdut.b5)
  let c6 = v(xdut.a6) + v(xdut.b6)
  let c7 = v(xdut.a7) + v(xdut.b7)
  let alternate = (c0 - c1 + c2 - c3 + c4 - c5 + c6 - c7)/16
  let quarter_c = (c0 - 0.7071*c1 + 0.7071*c3 - c4 + 0.7071*c5 - 0.7071*c7)/16
  let quarter_s = (0.7071*c1 - c2 + 0.7071*c3 - 0.7071*c5 + c6 - 0.7071*c7)/16
  let inphase = sqrt(alternate*alternate + quarter_c*quarter_c + quarter_s*quarter_s)

* spatial rms of the differential wave
  let d0 = v(xdut.a0) - v(xdut.b0)
  let d1 = v(xdut.a1) - v(xdut.b1)
  let d2 = v(xdut.a2) - v(xdut.b2)
  let d3 = v(xdut.a3) - v(xdut.b3)
  let d4 = v(xdut.a4) - v(xdut.b4)
  let d5 = v(xdut.a5) - v(xdut.b5)
  let d6 = v(xdut.a6) - v(xdut.b6)
  let d7 = v(xdut.a7) - v(xdut.b7)
  let wave = sqrt((d0*d0 + d1*d1 + d2*d2 + d3*d3 + d4*d4 + d5*d5 + d6*d6 + d7*d7)/8)

* two windows from 0.1 ns after the kick
* The in-phase windows are half as long, because those modes decay several times faster than the wave
* grows, and the wave leaks into the in-phase patterns through the drawn core's asymmetry.
  let wave_from = tkick + 0.1n
  let wave_mid = tkick + 0.4n
  let wave_to = tkick + 0.7n
  let inphase_from = tkick + 0.1n
  let inphase_mid = tkick + 0.25n
  let inphase_to = tkick + 0.4n
  meas tran wave1 avg wave from=$&wave_from to=$&wave_mid
  meas tran wave2 avg wave from=$&wave_mid to=$&wave_to
  meas tran inphase1 avg inphase from=$&inphase_from to=$&inphase_mid
  meas tran inphase2 avg inphase from=$&inphase_mid to=$&inphase_to
end

* rates from the single kick
setplot $single
let sigma_cw_per_ns = ln(wave2/wave1)/0.3
let sigma_inphase_per_ns = ln(inphase2/inphase1)/0.15
let inphase_margin_per_ns = sigma_cw_per_ns - sigma_inphase_per_ns

* double kick against single kick, the window furthest from 2
let ratio_wave1 = {$double}.wave1/wave1
let ratio_wave2 = {$double}.wave2/wave2
let ratio_inphase1 = {$double}.inphase1/inphase1
let ratio_inphase2 = {$double}.inphase2/inphase2
compose ratios values $&ratio_wave1 $&ratio_wave2 $&ratio_inphase1 $&ratio_inphase2
let kick_ratio = ratios[0]
let index = 1
while index < length(ratios)
  if abs(ratios[index] - 2) > abs(kick_ratio - 2)
    let kick_ratio = ratios[index]
  end
  let index = index + 1
end

print sigma_cw_per_ns sigma_inphase_per_ns inphase_margin_per_ns kick_ratio
print ratio_wave1 ratio_wave2 ratio_inphase1 ratio_inphase2
.endc
