.subckt ringclock_buf ina inb outa outb vdd vss

* input coupling
xca ina ga cap_cmim w=10u l=10u                   ; about 150 fF, three times the gate load
xcb inb gb cap_cmim w=10u l=10u
xra ga mid vss rhigh w=0.5u l=7u                  ; about 23 kohm to the trip point
xrb gb mid vss rhigh w=0.5u l=7u

* duty-cycle feedback
* Each gate is pulled towards the opposite output through about 90 kohm, so a static
* offset anywhere in the path is taken out of the duty cycle. A lower resistance makes the loop ring.
xfa ga outb vss rhigh w=0.5u l=30u
xfb gb outa vss rhigh w=0.5u l=30u

* input inverters
xn0a da ga vss vss sg13_lv_nmos w=8u l=0.2u ng=4  ; area for threshold matching
xp0a da ga vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6
xn0b db gb vss vss sg13_lv_nmos w=8u l=0.2u ng=4
xp0b db gb vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6

* common-mode feedback
xma da mid vss rhigh w=0.5u l=3u
xmb db mid vss rhigh w=0.5u l=3u

* chain to outa
xn1a ea db vss vss sg13_lv_nmos w=3u l=0.2u ng=2  ; same length and ratio as the input inverter, same trip point
xp1a ea db vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
xn2a fa ea vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2a fa ea vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn3a ha fa vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3a ha fa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn4a outa ha vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 50 fF rail to rail at 5.2 GHz, slow
xp4a outa ha vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* chain to outb
xn1b eb da vss vss sg13_lv_nmos w=3u l=0.2u ng=2
xp1b eb da vdd vdd sg13_lv_pmos w=4.5u l=0.2u ng=2
xn2b fb eb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2b fb eb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn3b hb fb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3b hb fb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn4b outb hb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp4b outb hb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* wire loads
xwina ina vss cparasitic c=3f
xwinb inb vss cparasitic c=3f
xwga ga vss cparasitic c=2f
xwgb gb vss cparasitic c=2f
xwda da vss cparasitic c=3f
xwdb db vss cparasitic c=3f
xwmid mid vss cparasitic c=2f
xwea ea vss cparasitic c=2f
xweb eb vss cparasitic c=2f
xwfa fa vss cparasitic c=2f
xwfb fb vss cparasitic c=2f
xwha ha vss cparasitic c=3f
xwhb hb vss cparasitic c=3f
.ends
