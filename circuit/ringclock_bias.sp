.subckt ringclock_bias iref en nbias vcm en_int enb vdd vss

* tail reference, always on
xm0 iref iref vss vss sg13_lv_nmos w=6.8u l=0.26u ng=2       ; 100 uA, each stage tail mirrors it 20 times, 1.5 mA at tt
xcn0 iref vss cap_cmim w=15u l=15u                           ; about 340 fF

* gate bias of the pairs, 250 mV above a pair device so the tail keeps its headroom
xm1 pref iref vss vss sg13_lv_nmos w=3.4u l=0.26u ng=1         ; 50 uA, half the reference to save idle current
xp0 pref pref vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1
xp1 nbias pref vdd vdd sg13_lv_pmos w=18u l=0.26u ng=6       ; 300 uA, so nbias recharges its 16 gate couplings within a few ns
xr0 nbias shift vss rppd w=1u l=3u                           ; about 0.83 kohm, 250 mV
xm2 shift shift vss vss sg13_lv_nmos w=9.6u l=0.13u ng=3      ; pair current density

* working level of the line, from about a seventeenth of a stage half
xm3 vcm nbias vs vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm4 vs iref vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xp2 vcm vcm vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1         ; 2.5x the stage density, 15 to 36 mV under the working level
xcv vcm vss cap_cmim w=10u l=10u                             ; about 150 fF against the clamp charge

* enable drivers, en_int into eight nmos switches, enb into eight pmos switches and 16 clamps
* en_int takes one inversion more than enb, so the pmos pair and the clamps switch first on both edges
xn1 en1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1e en1 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn6 en4 en1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp6 en4 en1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn7 en5 en4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xp7 en5 en4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xn2 en_int en5 vss vss sg13_lv_nmos w=10u l=0.13u ng=3
xp2e en_int en5 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5
xn3 en2 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp3 en2 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xn4 en3 en2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp4 en3 en2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xn5 enb en3 vss vss sg13_lv_nmos w=20u l=0.13u ng=5
xp5 enb en3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6

.ends
