.subckt ringclock_buf ina inb outa outb en vdd vss

* pmos gate bias
* The split gates let both devices of each stage conduct at 1.08 V and -20 C, where Vtn + Vtp is above
* the supply and a self-biased inverter sits in weak inversion. Every stage is AC-coupled, so no
* stage needs the previous one's DC level.
* The first three stages are 0.2 um long. The kit's 2 nm length mismatch moves the current of a 0.13 um
* device near its trip point by about 2%, and that was the largest part of the skew between the two chains.
* The output stage is 0.13 um long for its drive at 1.08 V, and its bias from its own pin keeps that cost
* small.
xpbias pbias pbias vbuf vbuf sg13_lv_pmos w=1.5u l=0.2u ng=1 ; same length as the stage pmos it mirrors into
xrbias pbias vss vss rhigh w=0.5u l=4.5u               ; sets the current of every stage

* input stage a
xcn1a ina n1a cap_cmim w=5.5u l=5.5u             ; about 45 fF
xcp1a ina p1a cap_cmim w=8.5u l=8.5u             ; about 110 fF, input near 33 fF at tt
xrn1a d1a n1a vss rhigh w=0.5u l=8u              ; nmos self-biased from its drain
xrp1a pbias p1a vss rhigh w=0.5u l=4u
xn1a d1a n1a vss vss sg13_lv_nmos w=4u l=0.2u ng=3
xp1a d1a p1a vbuf vbuf sg13_lv_pmos w=12u l=0.2u ng=8 ; eight times the bias device

* second stage a
xcn2a d1a n2a cap_cmim w=5u l=5u
xcp2a d1a p2a cap_cmim w=7.5u l=7.5u
xrn2a d2a n2a vss rhigh w=0.5u l=8u
xrp2a pbias p2a vss rhigh w=0.5u l=4u
xn2a d2a n2a vss vss sg13_lv_nmos w=3u l=0.2u ng=2
xp2a d2a p2a vbuf vbuf sg13_lv_pmos w=9u l=0.2u ng=6

* third stage a
xcn3a d2a n3a cap_cmim w=9u l=9u
xcp3a d2a p3a cap_cmim w=12u l=12u
xrn3a d3a n3a vss rhigh w=0.5u l=8u
xrp3a pbias p3a vss rhigh w=0.5u l=4u
xn3a d3a n3a vss vss sg13_lv_nmos w=6u l=0.2u ng=4 ; drives the output gates through their coupling
xp3a d3a p3a vbuf vbuf sg13_lv_pmos w=18u l=0.2u ng=12

* output stage a
xc4a d3a g4a cap_cmim w=17u l=17u                ; about 430 fF, five times the output gates
xr4a outa g4a vss rhigh w=0.5u l=8u
xn4a outa g4a vss vss sg13_lv_nmos w=12u l=0.13u ng=5
xp4a outa g4a vbuf vbuf sg13_lv_pmos w=24u l=0.13u ng=16 ; 50 fF at 4.6 GHz, ff at 1.08 V included

* input stage b
xcn1b inb n1b cap_cmim w=5.5u l=5.5u             ; about 45 fF
xcp1b inb p1b cap_cmim w=8.5u l=8.5u             ; about 110 fF, input near 33 fF at tt
xrn1b d1b n1b vss rhigh w=0.5u l=8u              ; nmos self-biased from its drain
xrp1b pbias p1b vss rhigh w=0.5u l=4u
xn1b d1b n1b vss vss sg13_lv_nmos w=4u l=0.2u ng=3
xp1b d1b p1b vbuf vbuf sg13_lv_pmos w=12u l=0.2u ng=8 ; eight times the bias device

* second stage b
xcn2b d1b n2b cap_cmim w=5u l=5u
xcp2b d1b p2b cap_cmim w=7.5u l=7.5u
xrn2b d2b n2b vss rhigh w=0.5u l=8u
xrp2b pbias p2b vss rhigh w=0.5u l=4u
xn2b d2b n2b vss vss sg13_lv_nmos w=3u l=0.2u ng=2
xp2b d2b p2b vbuf vbuf sg13_lv_pmos w=9u l=0.2u ng=6

* third stage b
xcn3b d2b n3b cap_cmim w=9u l=9u
xcp3b d2b p3b cap_cmim w=12u l=12u
xrn3b d3b n3b vss rhigh w=0.5u l=8u
xrp3b pbias p3b vss rhigh w=0.5u l=4u
xn3b d3b n3b vss vss sg13_lv_nmos w=6u l=0.2u ng=4 ; drives the output gates through their coupling
xp3b d3b p3b vbuf vbuf sg13_lv_pmos w=18u l=0.2u ng=12

* output stage b
xc4b d3b g4b cap_cmim w=17u l=17u                ; about 430 fF, five times the output gates
xr4b outb g4b vss rhigh w=0.5u l=8u
xn4b outb g4b vss vss sg13_lv_nmos w=12u l=0.13u ng=5
xp4b outb g4b vbuf vbuf sg13_lv_pmos w=24u l=0.13u ng=16 ; 50 fF at 4.6 GHz, ff at 1.08 V included

* supply switch
* Every stage and the bias run from vbuf, so the cell draws only leakage while en is low. All its nodes
* then restart from 0 V. The pmos gate resistors are cut to about 12 kohm so the gates settle within a
* few ns. The self-bias resistors stay at 24 kohm, because shorter ones load the stages and cost a third
* of the swing at the slow corner.
xinvn enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xhead vbuf enb vdd vdd sg13_lv_pmos w=600u l=0.13u ng=60 ; 10 mV drop at 2.6 mA, tt
xholda outa enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xholdb outb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire loads
xwina ina vss cparasitic c=3f
xwinb inb vss cparasitic c=3f
xwd1a d1a vss cparasitic c=2f
xwd1b d1b vss cparasitic c=2f
xwd2a d2a vss cparasitic c=2f
xwd2b d2b vss cparasitic c=2f
xwd3a d3a vss cparasitic c=2f
xwd3b d3b vss cparasitic c=2f
xwbias pbias vss cparasitic c=3f
xwvbuf vbuf vss cparasitic c=10f
xwenb enb vss cparasitic c=4f
.ends
