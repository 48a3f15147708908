* QUOSIX LO driver, two inverters from one LO phase to four switch gates
.subckt quosix_lodrv vdd vss in out

* stage one
* The first-stage PMOS sets the switch turn-off, and the kit draws one 2 nm length offset per
* instance whatever its width. We draw it at L = 0.2 um, where 2 nm on the whole device moves
* the turn-off by 0.45 ps at ss_cold (0.75 ps at 0.13 um), and as eight stripe groups whose
* draws average to 0.16 ps. The groups must stay separate devices through extraction.
xn1 mid in vss vss sg13_lv_nmos w=68u l=0.13u ng=8 ; sets the turn-on, trades time above 0.9 V at ss_cold against the gap at ff_cold
xp1a mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1b mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1c mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1d mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1e mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1f mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1g mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4
xp1h mid in vdd vdd sg13_lv_pmos w=26u l=0.2u ng=4

* stage two
* The second stage is split into stripe groups as well. As one instance p2 gave 0.20 ps of the
* 0.32 ps turn-off sigma at ff_hot_low (0.05 ps at ss_cold), and it alone sets the turn-on sigma
* that takes up most of the four-sigma gap at fs_cold.
xn2a out mid vss vss sg13_lv_nmos w=40u l=0.13u ng=4 ; fall 32 ps at ss_cold into 0.41 pF, 80u in two groups
xn2b out mid vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xp2a out mid vdd vdd sg13_lv_pmos w=32.5u l=0.13u ng=4 ; rise 44 ps at ss_cold, sets the turn-on, 130u in four groups
xp2b out mid vdd vdd sg13_lv_pmos w=32.5u l=0.13u ng=4
xp2c out mid vdd vdd sg13_lv_pmos w=32.5u l=0.13u ng=4
xp2d out mid vdd vdd sg13_lv_pmos w=32.5u l=0.13u ng=4
.ends quosix_lodrv
