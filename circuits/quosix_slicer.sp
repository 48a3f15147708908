* QUOSIX LO slicer: the clock gated by a select line, into one LO driver
.subckt quosix_slicer vdd vss ckn sel out

* select buffer
* The second inverter is the header of the clocked stage and carries the driver's input
* charge, so only this cell's own wiring sees the pulse current. Its NMOS empties the header
* node once sel falls, so the clock-low halves that follow cannot open a pulse.
xnsel seln sel vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ; fan-out of seven into the header, 0.3 pF
xpsel seln sel vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xnhdr head seln vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xphdr1 head seln vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 ; 240u in four groups, twice the clocked PMOS
xphdr2 head seln vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6
xphdr3 head seln vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6
xphdr4 head seln vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6

* holder
* It keeps out low through the clock halves that open no pulse, while sel is low.
xnhold out seln vss vss sg13_lv_nmos w=4u l=0.13u

* clocked inverter
* Both clocked devices are stripe groups, because the kit draws one length offset per instance.
xnck1 out ckn vss vss sg13_lv_nmos w=4u l=0.13u ; 80u in 20 groups: closes the pulse and sets the switch turn-off
xnck2 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck3 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck4 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck5 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck6 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck7 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck8 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck9 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck10 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck11 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck12 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck13 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck14 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck15 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck16 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck17 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck18 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck19 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xnck20 out ckn vss vss sg13_lv_nmos w=4u l=0.13u
xpck1 out ckn head vdd sg13_lv_pmos w=10u l=0.13u ; 120u in 12 groups: opens the pulse
xpck2 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck3 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck4 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck5 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck6 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck7 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck8 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck9 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck10 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck11 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
xpck12 out ckn head vdd sg13_lv_pmos w=10u l=0.13u
.ends quosix_slicer
