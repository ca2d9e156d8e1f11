.subckt ringclock_gm da db sa sb nbias ntail vcm en enb vdd vss

* enable switches
xswp swp enb vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18     ; about 30 ohm, 47 mV of the stack at tt
xswn common en tail vss sg13_lv_nmos w=64u l=0.13u ng=16   ; about 13 ohm, above the tail so its gate sees no step at enable

* shared nmos tail
xtail tail ntail vss vss sg13_lv_nmos w=136u l=0.26u ng=34 ; 20 times the reference, 1.5 mA a stage at tt, 1.35 mA at slow
* The tail drain rests 0.09 to 0.18 V above vss, at the edge of triode, so the stage current also
* follows nbias. A longer or wider tail would take the headroom that the pair needs at slow.

* inverter into da
xpa da sb swp vdd sg13_lv_pmos w=64u l=0.13u ng=16        ; about 13 uA/um, keeps the line at 0.35 V at slow
xna da gna common vss sg13_lv_nmos w=24u l=0.13u ng=12      ; about 33 uA/um at tt
xca sb gna cap_cmim w=11.5u l=11.5u                       ; about 200 fF, 5x the nmos gate
xra gna nbias vss rppd w=0.5u l=9.5u                      ; about 5 kohm
xcla da enb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1        ; holds the line at its working level while disabled

* inverter into db
xpb db sa swp vdd sg13_lv_pmos w=64u l=0.13u ng=16
xnb db gnb common vss sg13_lv_nmos w=24u l=0.13u ng=12
xcb sa gnb cap_cmim w=11.5u l=11.5u
xrb gnb nbias vss rppd w=0.5u l=9.5u
xclb db enb vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
