* Fully differential two-stage OTA, PMOS input, Miller compensation and CMFB
.subckt quosix_ota vdd vss inp inn outp outn vcm ibias

* bias
xmb ibias ibias vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4 ; 12.5 uA per 5 um finger at 50 uA in

* input stage
xmt tail ibias vdd vdd sg13_lv_pmos w=640u l=0.5u ng=64 ; 0.96 mA, long L for low gds
xmip dp inp tail tail sg13_lv_pmos w=320u l=0.2u ng=32 ; 0.48 mA at gm/Id 15.6
xmin dn inn tail tail sg13_lv_pmos w=320u l=0.2u ng=32
xmlp dp cmr vss vss sg13_lv_nmos w=30u l=0.5u ng=12 ; 360 uA, tracks the tail
xmln dn cmr vss vss sg13_lv_nmos w=30u l=0.5u ng=12
xmcp dp cmc vss vss sg13_lv_nmos w=10u l=0.5u ng=4 ; 120 uA, CMFB controlled
xmcn dn cmc vss vss sg13_lv_nmos w=10u l=0.5u ng=4

* output stage
xm2p outp dp vss vss sg13_lv_nmos w=120u l=0.15u ng=12 ; 0.9 mA, gm/Id 14
xm2n outn dn vss vss sg13_lv_nmos w=120u l=0.15u ng=12
xm3p outp ibias vdd vdd sg13_lv_pmos w=315u l=0.2u ng=63 ; 0.9 mA at Vsd 0.95 V
xm3n outn ibias vdd vdd sg13_lv_pmos w=315u l=0.2u ng=63

* Miller compensation
xrzp dp zp vss rppd w=2u l=2u ; 300 ohm, zero near 1/gm2
xrzn dn zn vss rppd w=2u l=2u
xccp zp outp cap_cmim w=36.5u l=36.5u ; 2 pF
xccn zn outn cap_cmim w=36.5u l=36.5u

* common-mode sense
xrsp outp ocm vss rppd w=0.5u l=77u ; 40 kohm
xrsn outn ocm vss rppd w=0.5u l=77u
xcsp outp ocm cap_cmim w=7u l=7u
xcsn outn ocm cap_cmim w=7u l=7u

* load reference
* A replica of the input pair on its own tail sees the same Vsd as the main
* tail, so the cmr loads follow the tail current when the input common mode
* moves with the outputs. Without it the tail's output conductance closes a
* positive common-mode loop through the feedback resistors.
xmrt rtail ibias vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 ; main tail / 8
xmrp cmr inp rtail rtail sg13_lv_pmos w=40u l=0.2u ng=4 ; input pair / 8
xmrn cmr inn rtail rtail sg13_lv_pmos w=40u l=0.2u ng=4
xmrd cmr cmr vss vss sg13_lv_nmos w=10u l=0.5u ng=4 ; 120 uA, loads mirror x3

* CMFB amplifier
xmct ctail ibias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 ; main tail / 16
xmca cmd ocm ctail ctail sg13_lv_pmos w=20u l=0.2u ng=2 ; gm/Id 17
xmcb cmb vcm ctail ctail sg13_lv_pmos w=20u l=0.2u ng=2
xmcd cmd cmd vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ; 30 uA, cmc loads mirror x4
xmcm cmb cmb vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
* rc keeps the CMFB diode off cmc, so cmc carries only the controlled gates.
xrc cmd cmc vss rppd w=1u l=1u ; 330 ohm

* lock-up recovery
* If the outputs rise far above vcm the inputs follow and the input pair turns
* off, so the CMFB alone cannot pull the first stage back up. This comparator
* trips when the output common mode is about 0.1 V above vcm and pulls dp and
* dn high until the outputs come back.
xmkt ktail ibias vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2 ; 25 uA
xmk1 vss ocm ktail vdd sg13_lv_pmos w=6u l=0.2u ng=1 ; 3:1 sets the trip offset
xmk2 kn vcm ktail vdd sg13_lv_pmos w=2u l=0.2u ng=1
xmkd kn kn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xmkm kd kn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xmks kd ibias vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 ; 12.5 uA, half the tail
xmup dp kd vdd vdd sg13_lv_pmos w=8u l=0.15u ng=1 ; beats the 0.5 mA loads
xmun dn kd vdd vdd sg13_lv_pmos w=8u l=0.15u ng=1

* wire loads
xwdp dp vss cparasitic c=20f
xwdn dn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwt tail vss cparasitic c=20f

.ends quosix_ota
