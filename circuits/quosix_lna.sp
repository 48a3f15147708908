* quosix_lna: current-reuse CG/CS LNA with an inverter CS stage and Ca/Cb feedback
.subckt quosix_lna vdd vss rfp rfn outp outn ref025 ref06 csbias fdbias

* The CG, CS and sink devices are drawn as two stripe groups each, interleaved with the
* other LNA's, and written as one instance per group (1 and 2), as the kit draws one length
* offset per instance (README, Blocks).

* CG stages
xmcgp1 drainp cgp rfp vss sg13_lv_nmos w=40u l=0.13u ng=4 ; with xmcgp2 0.4 mA (371 to 424 uA over corners) at gm/Id 16, sized for the match
xmcgp2 drainp cgp rfp vss sg13_lv_nmos w=40u l=0.13u ng=4
xmcgn1 drainn cgn rfn vss sg13_lv_nmos w=40u l=0.13u ng=4
xmcgn2 drainn cgn rfn vss sg13_lv_nmos w=40u l=0.13u ng=4
xrdcp rfp vss vss rppd w=2u l=4.7u ; 640 ohm, pin at 0.25 V
xrdcn rfn vss vss rppd w=2u l=4.7u

* CS stages, cross-driven inverters
xmcsp1 drainp csgp vdd vdd sg13_lv_pmos w=70u l=0.13u ng=25 ; with xmcsp2 25 x the core's CS diode, 2.4 mA at tt (2.0 to 2.8 mA over corners)
xmcsp2 drainp csgp vdd vdd sg13_lv_pmos w=70u l=0.13u ng=25
xmcsn1 drainn csgn vdd vdd sg13_lv_pmos w=70u l=0.13u ng=25
xmcsn2 drainn csgn vdd vdd sg13_lv_pmos w=70u l=0.13u ng=25
xmcssinkp1 drainp sinkgp vss vss sg13_lv_nmos w=68u l=0.13u ng=20 ; with xmcssinkp2 the PMOS current less the CG, 2.0 mA at tt (1.7 to 2.3 mA)
xmcssinkp2 drainp sinkgp vss vss sg13_lv_nmos w=68u l=0.13u ng=20
xmcssinkn1 drainn sinkgn vss vss sg13_lv_nmos w=68u l=0.13u ng=20
xmcssinkn2 drainn sinkgn vss vss sg13_lv_nmos w=68u l=0.13u ng=20
xccsp csgp rfn cap_cmim w=44.7u l=44.7u ; 3 pF
xccsn csgn rfp cap_cmim w=44.7u l=44.7u
xccsinkp sinkgp rfn cap_cmim w=44.7u l=44.7u
xccsinkn sinkgn rfp cap_cmim w=44.7u l=44.7u
xrcsp csbias csgp vss rppd w=0.5u l=38u ; 20 kohm, from the core's CS reference diode
xrcsn csbias csgn vss rppd w=0.5u l=38u
xrsinkp sinkbias sinkgp vss rppd w=0.5u l=38u ; 20 kohm, with the 3 pF the CM loop's dominant pole
xrsinkn sinkbias sinkgn vss rppd w=0.5u l=38u

* Ca/Cb divider
xcap drainp cgp cap_cmim w=7u l=7u ; Ca 73 fF
xcan drainn cgn cap_cmim w=7u l=7u
xcbp cgp vss cap_cmim w=36u l=36u ; Cb 1.9 pF, a small beta keeps Zin near 50 ohm per pin on a 25 ohm load (the mixers load it more, see s11)
xcbn cgn vss cap_cmim w=36u l=36u
xrcgp vcg cgp vss rppd w=0.5u l=38u ; 20 kohm
xrcgn vcg cgn vss rppd w=0.5u l=38u

* bias feeds
* Every feed mirrors the core's feed diode at L = 2 um, which copies the bias block's
* current within a few percent whatever the feed's drain voltage; 10 um fingers keep
* Vdsat near 0.15 V, so the CG feed stays saturated with vcg at 0.83 V at ss_cold.
xmsinkfeed sinkbias fdbias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; 25 uA (24 to 27 uA over corners)
xmtrim sinkbias cmc vdd vdd sg13_lv_pmos w=8u l=0.5u ; 19 to 30 uA over corners, same Vsg as the CMFB load
xmsinkbias sinkbias sinkbias vss vss sg13_lv_nmos w=3.4u l=0.13u ; one sink finger
xmnfeed nbias fdbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 ; 12.5 uA (12.2 to 13.6 uA)
xmnbias nbias nbias vss vss sg13_lv_nmos w=16u l=1u ng=2
xmtail tail nbias vss vss sg13_lv_nmos w=48u l=1u ng=6 ; 3 x nbias, 31 to 41 uA over corners, wide for low Vdsat

* CG gate replica
xmcgfeed vcg fdbias vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; 25 uA (23.5 to 26.7 uA)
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
xmloadd mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.25u ; half the tail, 16 to 20 uA over corners
xmloado cmc mirror vdd vdd sg13_lv_pmos w=4u l=0.25u
xrgain cmc mirror vss rppd w=0.5u l=117u ; 60 kohm, loop gain 13 to 24

* DC blocks and idle bias
xccp drainp outp cap_cmim w=58u l=58u m=2 ; Cc 10 pF
xccn drainn outn cap_cmim w=58u l=58u m=2
xrop outp ref025 vss rppd w=0.5u l=38u ; 20 kohm
xron outn ref025 vss rppd w=0.5u l=38u
.ends quosix_lna
