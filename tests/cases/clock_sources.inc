* ideal phases, taps and supply load for the clock figure tests

.param per=250p lag90=0.25 lag180=0.5 lag270=0.75
.param tap0=0.5 tap4=0.4 tapstart=5n
.param out0=1.2 out90=1.2 out180=1.2 out270=1.2
.param enlevel=1.2 enrise=1n enfall=40n enagain=41n

vdd vdd 0 1.2
rsupply vdd 0 1k
ven en 0 pwl(0 0 {enrise} 0 {enrise+50p} {enlevel} {enfall} {enlevel} {enfall+50p} 0 {enagain} 0 {enagain+50p} {enlevel})

* low levels, high times, ringing after each rising edge, a later start of every phase
.param base0=0 base90=0 base180=0 base270=0
.param width0=105p width90=105p width180=105p width270=105p
.param ring0=0 ring90=0 ring180=0 ring270=0
.param begin=0

v0 ck0 ring0 pulse({base0} {out0} {begin} 20p 20p {width0} {per})
v90 ck90 ring90 pulse({base90} {out90} {begin+per*lag90} 20p 20p {width90} {per})
v180 ck180 ring180 pulse({base180} {out180} {begin+per*lag180} 20p 20p {width180} {per})
v270 ck270 ring270 pulse({base270} {out270} {begin+per*lag270} 20p 20p {width270} {per})
vring0 ring0 0 pulse(0 {ring0} {begin} 20p 10p 1f {per})
vring90 ring90 ck90cut pulse(0 {ring90} {begin+per*lag90} 20p 10p 1f {per})
vring180 ring180 0 pulse(0 {ring180} {begin+per*lag180} 20p 10p 1f {per})
vring270 ring270 0 pulse(0 {ring270} {begin+per*lag270} 20p 10p 1f {per})

* one high of ck90 cut short in amplitude, 27 ns into the run
.param runt=0
vrunt ck90cut 0 pulse(0 {-runt} {27n+per*lag90} 20p 20p {width90} 1)

va0 xdut.a0 0 sin(0 {tap0} 4G {tapstart})
vb0 xdut.b0 0 0
va4 xdut.a4 0 sin(0 {tap4} 4G {tapstart})
vb4 xdut.b4 0 0

.tran 1p 30n
