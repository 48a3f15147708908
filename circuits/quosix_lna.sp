* quosix_lna: current-reuse CG/CS LNA with an inverter CS stage and Ca/Cb feedback
.subckt quosix_lna vdd vss rfp rfn outp outn ref025 ref06 ibias

* CG stages
xmcgp drainp cgp rfp vss sg13_lv_nmos w=80u l=0.13u ng=8 ; 0.4 mA at gm/Id 16, sized for the match
xmcgn drainn cgn rfn vss sg13_lv_nmos w=80u l=0.13u ng=8
xrdcp rfp vss vss rppd w=2u l=4.7u ; 640 ohm, pin at 0.25 V
xrdcn rfn vss vss rppd w=2u l=4.7u

* CS stages, cross-driven inverters
xmcsp drainp csgp vdd vdd sg13_lv_pmos w=140u l=0.13u ng=50 ; 50 x ibias diode, 2.5 mA
xmcsn drainn csgn vdd vdd sg13_lv_pmos w=140u l=0.13u ng=50
xmcssinkp drainp sinkgp vss vss sg13_lv_nmos w=136u l=0.13u ng=40 ; 2.1 mA, the PMOS current less the CG
xmcssinkn drainn sinkgn vss vss sg13_lv_nmos w=136u l=0.13u ng=40
xccsp csgp rfn cap_cmim w=44.7u l=44.7u ; 3 pF
xccsn csgn rfp cap_cmim w=44.7u l=44.7u
xccsinkp sinkgp rfn cap_cmim w=44.7u l=44.7u
xccsinkn sinkgn rfp cap_cmim w=44.7u l=44.7u
xrcsp ibias csgp vss rppd w=0.5u l=38u ; 20 kohm
xrcsn ibias csgn vss rppd w=0.5u l=38u
xrsinkp sinkbias sinkgp vss rppd w=0.5u l=38u ; 20 kohm, with the 3 pF the CM loop's dominant pole
xrsinkn sinkbias sinkgn vss rppd w=0.5u l=38u

* Ca/Cb divider
xcap drainp cgp cap_cmim w=7u l=7u ; Ca 73 fF
xcan drainn cgn cap_cmim w=7u l=7u
xcbp cgp vss cap_cmim w=36u l=36u ; Cb 1.9 pF, a small beta keeps Zin near 50 ohm per pin on a 25 ohm load (the mixers load it more, see s11)
xcbn cgn vss cap_cmim w=36u l=36u
xrcgp vcg cgp vss rppd w=0.5u l=38u ; 20 kohm
xrcgn vcg cgn vss rppd w=0.5u l=38u

* bias mirrors
* Each diode has the finger width of the devices it sets, because these short
* mirrors shift by tens of percent with finger width.
xmbias ibias ibias vdd vdd sg13_lv_pmos w=2.8u l=0.13u ; 50 uA diode
xmsinkfeed sinkbias ibias vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; 25 uA
xmtrim sinkbias cmc vdd vdd sg13_lv_pmos w=8u l=0.5u ; 25 uA, same Vsg as the CMFB load
xmsinkbias sinkbias sinkbias vss vss sg13_lv_nmos w=3.4u l=0.13u ; one sink finger
xmnfeed nbias ibias vdd vdd sg13_lv_pmos w=0.35u l=0.13u ; 6 uA
xmnbias nbias nbias vss vss sg13_lv_nmos w=8u l=1u
xmtail tail nbias vss vss sg13_lv_nmos w=48u l=1u ng=6 ; 40 uA, wide for low Vdsat

* CG gate replica
xmcgfeed vcg ibias vdd vdd sg13_lv_pmos w=1.54u l=0.13u ; 27 uA
xmrep vcg vcg repsrc vss sg13_lv_nmos w=5u l=0.13u ; CG / 16
xrrep repsrc vss vss rppd w=0.5u l=19.45u ; 16 x 640 ohm
xcvcg vcg vss cap_cmim w=36.5u l=36.5u ; 2 pF

* CM sense and amplifier
* The loop trims the sink bias, so no device on the outputs carries bias current
* without signal. The sense input drives cmc, so cmc falls as the outputs rise.
* Only xmtrim may have its gate on cmc and only the CG gates on cgp and cgn,
* because the stability bench breaks the loops at those nets.
xrsensep drainp cms vss rppd w=0.5u l=19u ; 10 kohm
xrsensen drainn cms vss rppd w=0.5u l=19u
xmsense cmc cms tail vss sg13_lv_nmos w=8u l=0.5u
xmref mirror ref06 tail vss sg13_lv_nmos w=8u l=0.5u
xmloadd mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.25u ; 20 uA
xmloado cmc mirror vdd vdd sg13_lv_pmos w=4u l=0.25u
xrgain cmc mirror vss rppd w=0.5u l=117u ; 60 kohm, loop gain 13 to 24

* DC blocks and idle bias
xccp drainp outp cap_cmim w=58u l=58u m=2 ; Cc 10 pF
xccn drainn outn cap_cmim w=58u l=58u m=2
xrop outp ref025 vss rppd w=0.5u l=38u ; 20 kohm
xron outn ref025 vss rppd w=0.5u l=38u
.ends quosix_lna
