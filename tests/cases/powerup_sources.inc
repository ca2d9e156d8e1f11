* ideal supply ramp, taps and phases for the power-up figure tests

.param per=250p outstart=15n start270=15n level180=1.2 tapstart=10n vstart=0

vdd vdd 0 pwl(0 {vstart} 0.5n {vstart} 5.5n 1.2)
rsupply vdd 0 1k

v0 ck0 0 pulse(0 1.2 {outstart} 20p 20p 105p {per})
v90 ck90 in90 pulse(0 1.2 {outstart+late+per/4} 20p 20p 105p {per})
v180 ck180 in180 pulse(0 {level180} {outstart+late+per/2} 20p 20p 105p {per})
v270 ck270 in270 pulse(0 1.2 {start270+late+3*per/4} 20p 20p 105p {per})

* one pulse of ck90, ck180 and ck270 in phase with the first of ck0, ahead of their own start
.param early=0 late=0
vin90 in90 0 pulse(0 {early} {outstart} 20p 20p 105p 1)
vin180 in180 0 pulse(0 {early} {outstart} 20p 20p 105p 1)
vin270 in270 0 pulse(0 {early} {outstart} 20p 20p 105p 1)

va0 xdut.a0 0 sin(0 0.5 4G {tapstart})
vb0 xdut.b0 0 0

.tran 1p 30n
