* Summing amplifier, out = (a + b)/2
.subckt quosix_sum vdd vss ap an bp bn outp outn vcm ibias

xota vdd vss inp inn outp outn vcm ibias quosix_ota

* input weights, two feedback units in series for ratio matching
xrap1 ap rap vss rppd w=1u l=38.2u ; 10 kohm unit
xrap2 rap inp vss rppd w=1u l=38.2u
xrbp1 bp rbp vss rppd w=1u l=38.2u
xrbp2 rbp inp vss rppd w=1u l=38.2u
xran1 an ran vss rppd w=1u l=38.2u
xran2 ran inn vss rppd w=1u l=38.2u
xrbn1 bn rbn vss rppd w=1u l=38.2u
xrbn2 rbn inn vss rppd w=1u l=38.2u

* feedback
xrfp outn inp vss rppd w=1u l=38.2u ; 10 kohm
xrfn outp inn vss rppd w=1u l=38.2u

* CF matches Rf to the OTA input capacitance, so the feedback factor stays
* flat through crossover
xcfp outn inp cap_cmim w=15u l=15u ; 0.34 pF
xcfn outp inn cap_cmim w=15u l=15u

* wire loads
xwip inp vss cparasitic c=20f
xwin inn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f

.ends quosix_sum
