* growth of the clockwise wave and of the in-phase modes after kicks on section 0, in the linear range
.control
run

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

* two windows after the kicks at 1.6 ns, while both are still small signals
meas tran wave1 avg wave from=1.7n to=2.0n
meas tran wave2 avg wave from=2.0n to=2.3n
meas tran inphase1 avg inphase from=1.7n to=2.0n
meas tran inphase2 avg inphase from=2.0n to=2.3n
let sigma_cw_per_ns = ln(wave2/wave1)/0.3
let sigma_inphase_per_ns = ln(inphase2/inphase1)/0.3
let inphase_margin_per_ns = sigma_cw_per_ns - sigma_inphase_per_ns
print sigma_cw_per_ns sigma_inphase_per_ns inphase_margin_per_ns
.endc
