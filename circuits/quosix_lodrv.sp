* QUOSIX LO driver, two inverters from one LO phase to four mixer switch gates
.subckt quosix_lodrv vdd vss in out
xn1 mid in vss vss sg13_lv_nmos w=36u l=0.13u ng=4 ; Avt part of skew 0.1 ps at ss_cold
xp1 mid in vdd vdd sg13_lv_pmos w=96u l=0.13u ng=12 ; strong pull-up ends the pulse early, so adjacent phases do not overlap
xn2 out mid vss vss sg13_lv_nmos w=80u l=0.13u ng=8 ; 0.36 pF load, fall 30 ps at ss_cold
xp2 out mid vdd vdd sg13_lv_pmos w=144u l=0.13u ng=16 ; rise 42 ps at ss_cold
.ends quosix_lodrv
