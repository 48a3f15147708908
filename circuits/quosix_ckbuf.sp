* QUOSIX clock buffer: 3 fLO pins to rail-to-rail ck, ckb and the divider's clock
.subckt quosix_ckbuf vdd vss ckp ckn ck ckb dckp dckn

* input coupling
xcinp ckp ap cap_cmim w=11.5u l=11.5u ; 200 fF, 20 times the first gate
xcinn ckn an cap_cmim w=11.5u l=11.5u

* self-biased inverters
* Each of the first three stages sits at its own trip point through a 20 kohm feedback
* resistor and is AC-coupled to the one before. We use three because at ss a trip-point
* inverter carries only a few uA and gains about one at 4.5 GHz, and a plain inverter after
* a stage with so little gain drifts off its trip point and stops.
xn1p bp ap vss vss sg13_lv_nmos w=3u l=0.13u ; fan-out one, gain at the top of the band
xp1p bp ap vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xn1n bn an vss vss sg13_lv_nmos w=3u l=0.13u
xp1n bn an vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xrf1p bp ap vss rppd w=0.5u l=38u ; 20 kohm
xrf1n bn an vss rppd w=0.5u l=38u
xc2p bp cp cap_cmim w=6u l=6u ; 54 fF
xc2n bn cn cap_cmim w=6u l=6u
xn2p dp cp vss vss sg13_lv_nmos w=3u l=0.13u
xp2p dp cp vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xn2n dn cn vss vss sg13_lv_nmos w=3u l=0.13u
xp2n dn cn vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xrf2p dp cp vss rppd w=0.5u l=38u
xrf2n dn cn vss rppd w=0.5u l=38u
xc3p dp ep cap_cmim w=6u l=6u
xc3n dn en cap_cmim w=6u l=6u
xn3p fp ep vss vss sg13_lv_nmos w=3u l=0.13u
xp3p fp ep vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xn3n fn en vss vss sg13_lv_nmos w=3u l=0.13u
xp3n fn en vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xrf3p fp ep vss rppd w=0.5u l=38u
xrf3n fn en vss rppd w=0.5u l=38u

* taper to the slicers
xn4p gp fp vss vss sg13_lv_nmos w=4u l=0.13u
xp4p gp fp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn4n gn fn vss vss sg13_lv_nmos w=4u l=0.13u
xp4n gn fn vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn5p hp gp vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp5p hp gp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xn5n hn gn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp5n hn gn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* slicer clock delay
* The select lines come out of the divider after its clock's edge (latch, converter, and
* the slicer's select inverter and header), so ck and ckb run four slow inverters behind
* dckp and dckn, which puts each select line's rise in the clock half before its pulse.
xn91p t1p hp vss vss sg13_lv_nmos w=2u l=0.26u ; four stages at L = 0.26 um, slow into stage six
xp91p t1p hp vdd vdd sg13_lv_pmos w=5u l=0.26u
xn92p t2p t1p vss vss sg13_lv_nmos w=2u l=0.26u
xp92p t2p t1p vdd vdd sg13_lv_pmos w=5u l=0.26u
xn93p t3p t2p vss vss sg13_lv_nmos w=2u l=0.26u
xp93p t3p t2p vdd vdd sg13_lv_pmos w=5u l=0.26u
xn94p t4p t3p vss vss sg13_lv_nmos w=2u l=0.26u
xp94p t4p t3p vdd vdd sg13_lv_pmos w=5u l=0.26u
xn91n t1n hn vss vss sg13_lv_nmos w=2u l=0.26u
xp91n t1n hn vdd vdd sg13_lv_pmos w=5u l=0.26u
xn92n t2n t1n vss vss sg13_lv_nmos w=2u l=0.26u
xp92n t2n t1n vdd vdd sg13_lv_pmos w=5u l=0.26u
xn93n t3n t2n vss vss sg13_lv_nmos w=2u l=0.26u
xp93n t3n t2n vdd vdd sg13_lv_pmos w=5u l=0.26u
xn94n t4n t3n vss vss sg13_lv_nmos w=2u l=0.26u
xp94n t4n t3n vdd vdd sg13_lv_pmos w=5u l=0.26u
xn6p kp t4p vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp6p kp t4p vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xn6n kn t4n vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xp6n kn t4n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xn7p ckb kp vss vss sg13_lv_nmos w=30u l=0.13u ng=6 ; fan-out three into 300 fF of slicer gates and 30 fF of wire
xp7p ckb kp vdd vdd sg13_lv_pmos w=75u l=0.13u ng=15
xn7n ck kn vss vss sg13_lv_nmos w=30u l=0.13u ng=6
xp7n ck kn vdd vdd sg13_lv_pmos w=75u l=0.13u ng=15

* cross-coupled keepers
xnkp hp hn vss vss sg13_lv_nmos w=0.4u l=0.13u ; a twentieth of the stage
xpkp hp hn vdd vdd sg13_lv_pmos w=1u l=0.13u
xnkn hn hp vss vss sg13_lv_nmos w=0.4u l=0.13u
xpkn hn hp vdd vdd sg13_lv_pmos w=1u l=0.13u

* divider clock
* A separate pair, so the slicers' load neither slows nor delays the divider's clock. It
* switches ahead of ck, which adds to the select setup.
xn8p dckp hp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; twelve 4u clock gates and 20 fF of wire
xp8p dckp hp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xn8n dckn hn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp8n dckn hn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* wires, estimated
xwbp bp vss cparasitic c=3f
xwbn bn vss cparasitic c=3f
xwdp dp vss cparasitic c=3f
xwdn dn vss cparasitic c=3f
xwfp fp vss cparasitic c=3f
xwfn fn vss cparasitic c=3f
xwgp gp vss cparasitic c=3f
xwgn gn vss cparasitic c=3f
xwhp hp vss cparasitic c=3f
xwhn hn vss cparasitic c=3f
xwkp kp vss cparasitic c=3f
xwkn kn vss cparasitic c=3f
xwck ck vss cparasitic c=30f
xwckb ckb vss cparasitic c=30f
xwdckp dckp vss cparasitic c=20f
xwdckn dckn vss cparasitic c=20f
.ends quosix_ckbuf
