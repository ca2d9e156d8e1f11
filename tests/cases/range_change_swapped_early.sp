range change figure, ck90 and ck180 swapped until 18 ns, low rises at 12 ns
vdd vdd 0 1.2
rsupply vdd 0 1k
vlow low 0 pwl(0 0 12n 0 12.05n 1.2)

v0 ck0 0 pulse(0 1.2 0 20p 20p 105p 250p)
v270 ck270 0 pulse(0 1.2 187.5p 20p 20p 105p 250p)
vearly90 early90 0 pulse(0 1.2 125p 20p 20p 105p 250p)
vearly180 early180 0 pulse(0 1.2 62.5p 20p 20p 105p 250p)
vlate90 late90 0 pulse(0 1.2 62.5p 20p 20p 105p 250p)
vlate180 late180 0 pulse(0 1.2 125p 20p 20p 105p 250p)

* Both pairs are low 40 ps into every period, where they are handed over.
b90 ck90 0 v=time < 18.04n ? v(early90) : v(late90)
b180 ck180 0 v=time < 18.04n ? v(early180) : v(late180)

.tran 1p 30n
.include ../../bench/range_change.inc
.end
