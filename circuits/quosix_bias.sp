* Bias currents and the 0.25 V and 0.6 V common-mode references
.subckt quosix_bias vdd vss iref ref025 ref06 ibcs ibfd iba ibb ibc ibs1 ibs2 ibs3

* reference diode
xmn0 iref iref vss vss sg13_lv_nmos w=2.5u l=1u ng=4 ; 50 uA, gm/Id 6 so that Vds matters less

* LNA pair's CS reference and feed reference, BB1 OTA currents
xmncs ibcs iref vss vss sg13_lv_nmos w=5u l=1u ng=8 ; 100 uA, 94 to 104 uA over corners with Vds
xmnfd ibfd iref vss vss sg13_lv_nmos w=2.5u l=1u ng=4 ; 50 uA, 48.5 to 53 uA
xmna iba iref vss vss sg13_lv_nmos w=2.5u l=1u ng=4
xmnb ibb iref vss vss sg13_lv_nmos w=2.5u l=1u ng=4
xmnc ibc iref vss vss sg13_lv_nmos w=2.5u l=1u ng=4

* SUM OTA currents
xmns1 ibs1 iref vss vss sg13_lv_nmos w=0.625u l=1u ng=1 ; 12.5 uA
xmns2 ibs2 iref vss vss sg13_lv_nmos w=0.625u l=1u ng=1
xmns3 ibs3 iref vss vss sg13_lv_nmos w=0.625u l=1u ng=1

* PMOS reference leg
* xmnp's overdrive is xmn0's, so its margin comes from the PMOS diode's Vsg: the diode
* and its mirrors are wide for a low Vsg (5 um wide, xmnp sat at zero margin at ss_hot).
xmnp pref iref vss vss sg13_lv_nmos w=1.25u l=1u ng=2 ; 25 uA
xmpd pref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ; 25 uA diode

* references
* Each node takes 25 uA into R1 and a pull-up R2 from vdd with I R2 near
* 2.2 V, so about two thirds of the value follows I R and one third follows
* vdd. The sheet resistance and vdd move in opposite directions at the slow
* and fast corners, and the two parts then cancel to first order.
xmp025 ref025 pref vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ; 25 uA
xr1a ref025 vss vss rppd w=0.5u l=13.3u ; 6.85 kohm
xr2a vdd ref025 vss rppd w=0.5u l=173u ; 89 kohm
xcda1 ref025 vss cap_cmim w=58u l=58u ; 5 pF
xcda2 ref025 vss cap_cmim w=58u l=58u

xmp06 ref06 pref vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ; 25 uA
xr1b ref06 vss vss rppd w=0.5u l=36.8u ; 18.9 kohm
xr2b vdd ref06 vss rppd w=0.5u l=173u ; 89 kohm
xcdb ref06 vss cap_cmim w=58u l=58u ; 5 pF

.ends quosix_bias
