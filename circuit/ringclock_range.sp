.subckt ringclock_range a b low vdd vss
.param side=24.8u   ; trimmed for the low-range frequency

* range capacitors
xcapa a pa cap_cmim w={side} l={side}      ; about 920 fF, adds about 810 fF a conductor in the low range
xcapb b pb cap_cmim w={side} l={side}

* series switch
xswitch pa gate pb vss sg13_lv_nmos w=200u l=0.13u ng=40   ; about 3 ohm at tt, branch q 29 at slow

* plates at vss when on
xpulla pa gate vss vss sg13_lv_nmos w=24u l=0.13u ng=6   ; about 30 ohm, damps the in-phase modes through the capacitors in the low range
xpullb pb gate vss vss sg13_lv_nmos w=24u l=0.13u ng=6

* plates near vdd/2 when off
xrtop vdd mid vss rhigh w=0.5u l=34u b=0      ; about 110 kohm
xrbottom mid vss vss rhigh w=0.5u l=34u b=0
xrpa pa mid vss rhigh w=0.5u l=34u b=0
xrpb pb mid vss rhigh w=0.5u l=34u b=0

* gate driver
xinvn1 lowb low vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp1 lowb low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinvn2 gate lowb vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; holds the switch gate against coupling from the plates
xinvp2 gate lowb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends
