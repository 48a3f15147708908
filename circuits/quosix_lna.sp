* quosix_lna: current-reuse CG/CS LNA with CMFB trim and Ca/Cb feedback
.subckt quosix_lna vdd vss rfp rfn outp outn ref025 ref06 ibias

* CG stages
xmcgp drainp cgp rfp vss sg13_lv_nmos w=72u l=0.13u ng=9 ; 1.75 mA at gm/Id 10
xmcgn drainn cgn rfn vss sg13_lv_nmos w=72u l=0.13u ng=9
xrdcp rfp vss vss rppd w=4u l=2.2u ; 160 ohm, pin at 0.28 V
xrdcn rfn vss vss rppd w=4u l=2.2u

* CS stages, cross-driven
xmcsp drainp csgp vdd vdd sg13_lv_pmos w=224u l=0.13u ng=28 ; 28 x ibias diode, 1.45 mA
xmcsn drainn csgn vdd vdd sg13_lv_pmos w=224u l=0.13u ng=28
xccsp csgp rfn cap_cmim w=44.7u l=44.7u ; 3 pF, 8 x gate load
xccsn csgn rfp cap_cmim w=44.7u l=44.7u
xrcsp ibias csgp vss rppd w=0.5u l=38u ; 20 kohm
xrcsn ibias csgn vss rppd w=0.5u l=38u

* Ca/Cb divider
xcap drainp cgp cap_cmim w=10u l=10u ; Ca 0.15 pF, loop gain under -6 dB at idle
xcan drainn cgn cap_cmim w=10u l=10u
xcbp cgp vss cap_cmim w=26u l=26u ; Cb 1 pF
xcbn cgn vss cap_cmim w=26u l=26u
xrcgp vcg cgp vss rppd w=0.5u l=38u ; 20 kohm
xrcgn vcg cgn vss rppd w=0.5u l=38u

* bias mirrors
xmbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.13u ; 50 uA diode
xmnfeed nbias ibias vdd vdd sg13_lv_pmos w=1u l=0.13u ; 7 uA
xmnbias nbias nbias vss vss sg13_lv_nmos w=8u l=1u
xmtail tail nbias vss vss sg13_lv_nmos w=48u l=1u ng=6 ; 45 uA, wide for low Vdsat

* The CG gate bias comes from a scaled half circuit whose drain a small loop holds at ref06.
* A diode replica would need 1.0 V fed from 1.08 V at ss_cold.
xmrepcs repdrain ibias vdd vdd sg13_lv_pmos w=8u l=0.13u ; CS / 28
xmrep repdrain vcg repsrc vss sg13_lv_nmos w=2.4u l=0.13u ; CG / 32, trim carries the rest
xrrep repsrc vss vss rppd w=1u l=19.8u ; 32 x 160 ohm
xmreptail reptail nbias vss vss sg13_lv_nmos w=8u l=1u ; 8 uA
xmrepsense repmirror repdrain reptail vss sg13_lv_nmos w=4u l=0.5u
xmrepref vcg ref06 reptail vss sg13_lv_nmos w=4u l=0.5u
xmrepload repmirror repmirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ; low Vdsat, vcg reaches 0.95 V at ss_cold
xmrepout vcg repmirror vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xcvcg vcg vss cap_cmim w=36.5u l=36.5u ; 2 pF, dominant pole

* CM sense and amplifier
xrsensep drainp cms vss rppd w=0.5u l=19u ; 10 kohm
xrsensen drainn cms vss rppd w=0.5u l=19u
xmsense mirror cms tail vss sg13_lv_nmos w=8u l=0.5u ; weak inversion for the 0.6 V input
xmref cmc ref06 tail vss sg13_lv_nmos w=8u l=0.5u
xmloadd mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.25u ; 22 uA, trim density
xmloado cmc mirror vdd vdd sg13_lv_pmos w=2u l=0.25u
xrgain cmc mirror vss rppd w=0.5u l=233u ; 120 kohm, loop gain about 6

* Only the trim gates may sit on cmc and only the CG gates on cgp and cgn,
* because the stability bench breaks the loops at those nets.
xmtrimp drainp cmc vdd vdd sg13_lv_pmos w=28u l=0.25u ng=4 ; 14 x load, 0.3 mA, long L for low gm
xmtrimn drainn cmc vdd vdd sg13_lv_pmos w=28u l=0.25u ng=4

* DC blocks and idle bias
xccp drainp outp cap_cmim w=58u l=58u m=2 ; Cc 10 pF
xccn drainn outn cap_cmim w=58u l=58u m=2
xrop outp ref025 vss rppd w=0.5u l=38u ; 20 kohm
xron outn ref025 vss rppd w=0.5u l=38u

* wire loads
xwdp drainp vss cparasitic c=30f
xwdn drainn vss cparasitic c=30f
xwop outp vss cparasitic c=50f
xwon outn vss cparasitic c=50f
.ends quosix_lna
