* First baseband stage, transimpedance with a 10 MHz pole
.subckt quosix_bb1 vdd vss inp inn outp outn vcm ibias trimp trimn

xota vdd vss inp inn outp outn vcm ibias quosix_ota

* feedback, RF CF at 10.0 MHz
xrfp outp inn vss rppd w=2u l=19.75u ; 2.59 kohm
xrfn outn inp vss rppd w=2u l=19.75u
xcfp outp inn cap_cmim w=64u l=64u ; 6.15 pF
xcfn outn inp cap_cmim w=64u l=64u

* Differential input capacitor. It holds the virtual ground at the LO
* frequency, where the OTA has no loop gain left.
xcin1 inp inn cap_cmim w=70u l=70u ; 2 x 7.35 pF
xcin2 inp inn cap_cmim w=70u l=70u

* offset-trim inputs
xrtp trimp inp vss rppd w=1u l=1u
xrtn trimn inn vss rppd w=1u l=1u

* wire loads
xwip inp vss cparasitic c=20f
xwin inn vss cparasitic c=20f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f

.ends quosix_bb1
