.subckt ringclock_gm da db sa sb nbias ntail vcm en enb vdd vss

* enable switches
xswp swp enb vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18     ; about 20 ohm, 30 mV of the stack at 1.5 mA
xswn common en tail vss sg13_lv_nmos w=64u l=0.13u ng=16   ; about 8 ohm, above the tail so its gate sees no step at enable

* shared nmos tail
xtail tail ntail vss vss sg13_lv_nmos w=136u l=0.26u ng=34 ; 1.5 mA a stage at its 0.2 V drain, about 0.1 V vdsat

* inverter into da
xpa da sb swp vdd sg13_lv_pmos w=64u l=0.13u ng=16        ; about 12 uA/um, keeps the line near 0.4 V at slow
xna da gna common vss sg13_lv_nmos w=24u l=0.13u ng=12      ; 31 uA/um, gm near 8 mS at tt
xca sb gna cap_cmim w=11.5u l=11.5u                       ; about 200 fF, 5x the nmos gate
xra gna nbias vss rppd w=0.5u l=9.5u                      ; about 5 kohm
xcla da enb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1        ; holds the line at its working level while disabled

* inverter into db
xpb db sa swp vdd sg13_lv_pmos w=64u l=0.13u ng=16
xnb db gnb common vss sg13_lv_nmos w=24u l=0.13u ng=12
xcb sa gnb cap_cmim w=11.5u l=11.5u
xrb gnb nbias vss rppd w=0.5u l=9.5u
xclb db enb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire loads
xwda da vss cparasitic c=4f
xwdb db vss cparasitic c=4f
xwga gna vss cparasitic c=2f
xwgb gnb vss cparasitic c=2f
xwt common vss cparasitic c=5f
.ends
