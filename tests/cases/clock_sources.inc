* ideal phases, taps and supply load for the clock figure tests

.param per=250p lag90=0.25 lag180=0.5 lag270=0.75
.param tap0=0.5 tap4=0.4 tapstart=5n
.param out0=1.2 out90=1.2 out180=1.2 out270=1.2
.param enlevel=1.2 enrise=1n enfall=40n enagain=41n

vdd vdd 0 1.2
rsupply vdd 0 1k
ven en 0 pwl(0 0 {enrise} 0 {enrise+50p} {enlevel} {enfall} {enlevel} {enfall+50p} 0 {enagain} 0 {enagain+50p} {enlevel})

v0 ck0 0 pulse(0 {out0} 0 20p 20p 105p {per})
v90 ck90 0 pulse(0 {out90} {per*lag90} 20p 20p 105p {per})
v180 ck180 0 pulse(0 {out180} {per*lag180} 20p 20p 105p {per})
v270 ck270 0 pulse(0 {out270} {per*lag270} 20p 20p 105p {per})

va0 xdut.a0 0 sin(0 {tap0} 4G {tapstart})
vb0 xdut.b0 0 0
va4 xdut.a4 0 sin(0 {tap4} 4G {tapstart})
vb4 xdut.b4 0 0

.tran 1p 30n
