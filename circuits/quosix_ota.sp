* Fully differential two-stage OTA, PMOS input, Miller compensation and CMFB
.subckt quosix_ota vdd vss inp inn outp outn vcm ibias

* bias
* Every PMOS mirror uses L = 0.4 um and 5 um fingers, so the currents follow
* the finger counts at both settings.
xmb ibias ibias vdd vdd sg13_lv_pmos w=20u l=0.4u ng=4 ; reference, 4 fingers

* input stage
xmt tail ibias vdd vdd sg13_lv_pmos w=400u l=0.4u ng=80 ; 1.0 mA, 20 x reference
xmip dp inp tail tail sg13_lv_pmos w=480u l=0.2u ng=48 ; 0.5 mA at gm/Id 17.6
xmin dn inn tail tail sg13_lv_pmos w=480u l=0.2u ng=48

* The loads are diodes for the common mode and current sources for the
* difference, so dp and dn sit one Vgs above vss and the second stage
* mirrors them. This keeps the first stage's CM gain low, which holds the
* loop through the feedback resistors and the tail below unity with cmc held.
xmlp dp firstcm vss vss sg13_lv_nmos w=50u l=0.2u ng=10 ; 0.5 mA, gm/Id 12.6
xmln dn firstcm vss vss sg13_lv_nmos w=50u l=0.2u ng=10
xrlp dp firstcm vss rppd w=0.5u l=38u ; 20 kohm
xrln dn firstcm vss rppd w=0.5u l=38u

* output stage
xm2p outp dp vss vss sg13_lv_nmos w=90u l=0.2u ng=18 ; 0.75 mA, mirrors the load
xm2n outn dn vss vss sg13_lv_nmos w=90u l=0.2u ng=18
xm3p outp ibias vdd vdd sg13_lv_pmos w=355u l=0.4u ng=71 ; 0.94 mA
xm3n outn ibias vdd vdd sg13_lv_pmos w=355u l=0.4u ng=71
xmcp outp cmc vss vss sg13_lv_nmos w=30u l=0.2u ng=6 ; 0.2 mA at balance
xmcn outn cmc vss vss sg13_lv_nmos w=30u l=0.2u ng=6

* Miller compensation
xrzp dp zp vss rppd w=2u l=2u ; 300 ohm
xrzn dn zn vss rppd w=2u l=2u
xccp zp outp cap_cmim w=36.5u l=36.5u ; 2 pF
xccn zn outn cap_cmim w=36.5u l=36.5u

* common-mode sense
xrsp outp ocm vss rppd w=0.5u l=77u ; 40 kohm
xrsn outn ocm vss rppd w=0.5u l=77u
xcsp outp ocm cap_cmim w=7u l=7u
xcsn outn ocm cap_cmim w=7u l=7u

* CMFB amplifier
xmct ctail ibias vdd vdd sg13_lv_pmos w=20u l=0.4u ng=4 ; 50 uA
xmca cmm ocm ctail vdd sg13_lv_pmos w=40u l=0.4u ng=4 ; area for offset
xmcb cmd vcm ctail vdd sg13_lv_pmos w=40u l=0.4u ng=4
xmcd cmm cmm vss vss sg13_lv_nmos w=4u l=1.5u ng=1 ; Vgs near cmd, area for offset
xmcm cmd cmm vss vss sg13_lv_nmos w=4u l=1.5u ng=1

* rc keeps the amplifier's drains off cmc, so cmc carries only the gates of
* xmcp and xmcn. The caps from cmd to the outputs set the CM loop's dominant
* pole and cancel for the differential signal.
xrc cmd cmc vss rppd w=1u l=1u ; 330 ohm
xcmp cmd outp cap_cmim w=25.8u l=25.8u ; 1 pF
xcmn cmd outn cap_cmim w=25.8u l=25.8u

* There is no separate lock-up circuit. With the outputs near vdd the input
* pair is off, and cmd rises to the top of its range (above 0.7 V). xmcp and
* xmcn then sink about twice the xm3 current or more and pull the outputs
* down until the input pair takes over.

* wire loads
xwdp dp vss cparasitic c=20f
xwdn dn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwt tail vss cparasitic c=20f

.ends quosix_ota
