* QUOSIX LO driver, two inverters from one LO phase to four switch gates
.subckt quosix_lodrv vdd vss in out
* The kit's L mismatch (2 nm per instance, not scaled with width) sets the skew here, about
* 0.55 ps per phase with the PMOS the most sensitive. Avt alone gives 0.13 ps at ss_cold.
xn1 mid in vss vss sg13_lv_nmos w=36u l=0.13u ng=4 ; Avt skew 0.13 ps at ss_cold
xp1 mid in vdd vdd sg13_lv_pmos w=96u l=0.13u ng=12 ; fast pull-up ends the pulse early, keeps a gap between phases
xn2 out mid vss vss sg13_lv_nmos w=80u l=0.13u ng=8 ; fall 30 ps at ss_cold into 0.36 pF
xp2 out mid vdd vdd sg13_lv_pmos w=144u l=0.13u ng=16 ; rise 42 ps at ss_cold, above 0.9 V for 75 ps
.ends quosix_lodrv
