mode figures, modes_missing_node
* the sources of modes_sources.inc without section 3's b conductor
.param kick=1 tkick=1n
.param wave0=100u wave_rate=5g wave_square=0 wave_square_rate=5g wave_floor=0
.param inphase0=10u inphase_rate=-20g inphase_square=0 inphase_square_rate=-20g inphase_floor=0

bwave wave 0 v = u(time - {tkick})*({kick*wave0}*exp({wave_rate}*(time - {tkick}))
+ + {kick*kick*wave_square}*exp({wave_square_rate}*(time - {tkick})) + {wave_floor})
binphase inphase 0 v = u(time - {tkick})*({kick*inphase0}*exp({inphase_rate}*(time - {tkick}))
+ + {kick*kick*inphase_square}*exp({inphase_square_rate}*(time - {tkick})) + {inphase_floor})
rwave wave 0 1k
rinphase inphase 0 1k

* differential pattern sin(30 - 22.5 n degrees), whose spatial rms is 1/sqrt(2)
ba0 xdut.a0 0 v = 0.6 + 0.5*(v(inphase) + 0.500000*v(wave))
bb0 xdut.b0 0 v = 0.6 + 0.5*(v(inphase) - 0.500000*v(wave))
ba1 xdut.a1 0 v = 0.6 + 0.5*(-v(inphase) + 0.130526*v(wave))
bb1 xdut.b1 0 v = 0.6 + 0.5*(-v(inphase) - 0.130526*v(wave))
ba2 xdut.a2 0 v = 0.6 + 0.5*(v(inphase) - 0.258819*v(wave))
bb2 xdut.b2 0 v = 0.6 + 0.5*(v(inphase) + 0.258819*v(wave))
ba3 xdut.a3 0 v = 0.6 + 0.5*(-v(inphase) - 0.608761*v(wave))
ba4 xdut.a4 0 v = 0.6 + 0.5*(v(inphase) - 0.866025*v(wave))
bb4 xdut.b4 0 v = 0.6 + 0.5*(v(inphase) + 0.866025*v(wave))
ba5 xdut.a5 0 v = 0.6 + 0.5*(-v(inphase) - 0.991445*v(wave))
bb5 xdut.b5 0 v = 0.6 + 0.5*(-v(inphase) + 0.991445*v(wave))
ba6 xdut.a6 0 v = 0.6 + 0.5*(v(inphase) - 0.965926*v(wave))
bb6 xdut.b6 0 v = 0.6 + 0.5*(v(inphase) + 0.965926*v(wave))
ba7 xdut.a7 0 v = 0.6 + 0.5*(-v(inphase) - 0.793353*v(wave))
bb7 xdut.b7 0 v = 0.6 + 0.5*(-v(inphase) + 0.793353*v(wave))

.tran 1p 1.75n
.include ../../bench/modes.inc
.end
