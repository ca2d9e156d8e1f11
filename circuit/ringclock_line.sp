.subckt ringclock_line a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vss
.param lcond=280p               ; half of the differential section inductance, 560 pH
.param rcond='2*3.14159265*4.5e9*lcond/8' ; q of 8 at 4.5 GHz
.param cline=60f                ; loaded node capacitance less the core
.param cbuf=30f                 ; tap buffer input, taken off the line at the taps
.param rshunt='2*100/(2*3.14159265*4.5e9*667f)' ; shunt q of 100 across the pair, 667 fF loaded in the high range

* series branches, a7 and b7 cross over into b0 and a0
ra0 a0 ma0 {rcond}
la0 ma0 a1 {lcond}
ra1 a1 ma1 {rcond}
la1 ma1 a2 {lcond}
ra2 a2 ma2 {rcond}
la2 ma2 a3 {lcond}
ra3 a3 ma3 {rcond}
la3 ma3 a4 {lcond}
ra4 a4 ma4 {rcond}
la4 ma4 a5 {lcond}
ra5 a5 ma5 {rcond}
la5 ma5 a6 {lcond}
ra6 a6 ma6 {rcond}
la6 ma6 a7 {lcond}
ra7 a7 ma7 {rcond}
la7 ma7 b0 {lcond}
rb0 b0 mb0 {rcond}
lb0 mb0 b1 {lcond}
rb1 b1 mb1 {rcond}
lb1 mb1 b2 {lcond}
rb2 b2 mb2 {rcond}
lb2 mb2 b3 {lcond}
rb3 b3 mb3 {rcond}
lb3 mb3 b4 {lcond}
rb4 b4 mb4 {rcond}
lb4 mb4 b5 {lcond}
rb5 b5 mb5 {rcond}
lb5 mb5 b6 {lcond}
rb6 b6 mb6 {rcond}
lb6 mb6 b7 {lcond}
rb7 b7 mb7 {rcond}
lb7 mb7 a0 {lcond}

* shunt loss
rg0 a0 b0 {rshunt}
rg1 a1 b1 {rshunt}
rg2 a2 b2 {rshunt}
rg3 a3 b3 {rshunt}
rg4 a4 b4 {rshunt}
rg5 a5 b5 {rshunt}
rg6 a6 b6 {rshunt}
rg7 a7 b7 {rshunt}

* shunt capacitance, follows the cap corner
xca0 a0 vss cparasitic c={cline-cbuf}
xca1 a1 vss cparasitic c={cline}
xca2 a2 vss cparasitic c={cline}
xca3 a3 vss cparasitic c={cline}
xca4 a4 vss cparasitic c={cline-cbuf}
xca5 a5 vss cparasitic c={cline}
xca6 a6 vss cparasitic c={cline}
xca7 a7 vss cparasitic c={cline-57f}   ; the core's crossover return adds 57 fF here
xcb0 b0 vss cparasitic c={cline-cbuf}
xcb1 b1 vss cparasitic c={cline}
xcb2 b2 vss cparasitic c={cline}
xcb3 b3 vss cparasitic c={cline}
xcb4 b4 vss cparasitic c={cline-cbuf}
xcb5 b5 vss cparasitic c={cline}
xcb6 b6 vss cparasitic c={cline}
xcb7 b7 vss cparasitic c={cline-54f}   ; and 54 fF here
.ends
