* QUOSIX divide-by-three: current-mode one-hot ring of three master-slave flip-flops
.subckt quosix_div3 vdd vss dckp dckn en m0 s0 m1 s1 m2 s2

* bias
* The reference tracks the load resistors, so the latch swing (tail current times load) holds
* its ratio to vdd less one gate-source voltage over the corners.
xrref vdd nbias vss rppd w=0.5u l=22u ; 50 uA at tt
xnref nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ; diode, long for the mirror's output resistance
xwbias nbias vss cparasitic c=20f

* common mode of a latch output, for the NOR input
xrcm vdd vref vss rppd w=1u l=4.5u ; replica of the latch load
xncm vref nbias vss vss sg13_lv_nmos w=12u l=0.3u ; half a tail
xccm vref vss cap_cmim w=8u l=8u ; 100 fF

* master 0, transparent while the clock is low, input NOR(q0, q1)
* Either slave output high steers the current into m0p. Otherwise the device on vref wins,
* because both inputs sit a half swing below it. The input side is unbalanced on purpose so
* that a balanced operating point leaves towards 000 and then the one-hot cycle.
xrm0p vdd m0p vss rppd w=1u l=4.5u ; 1.2 kohm, 0.36 V of swing at tt
xrm0n vdd m0n vss rppd w=1u l=4.5u
xdm0a m0p s0p m0t vss sg13_lv_nmos w=4u l=0.13u ; gain of three at the tail current
xdm0b m0p s1p m0t vss sg13_lv_nmos w=4u l=0.13u
xdm0r m0n vref m0t vss sg13_lv_nmos w=6u l=0.13u ; wider, to win against two inputs half a swing lower
xxm0p m0n m0p m0h vss sg13_lv_nmos w=4u l=0.13u ; loop gain over one in hold
xxm0n m0p m0n m0h vss sg13_lv_nmos w=4u l=0.13u
xkm0t m0t dckn m0c vss sg13_lv_nmos w=4u l=0.13u ; switched rail to rail, in triode when on
xkm0h m0h dckp m0c vss sg13_lv_nmos w=4u l=0.13u
xim0 m0c nbias vss vss sg13_lv_nmos w=24u l=0.3u ng=2 ; six times the reference, 300 uA at tt
xwm0p m0p vss cparasitic c=2f
xwm0n m0n vss cparasitic c=2f

* slave 0, transparent while the clock is high
xrs0p vdd s0p vss rppd w=1u l=4.5u
xrs0n vdd s0n vss rppd w=1u l=4.5u
xds0p s0n m0p s0t vss sg13_lv_nmos w=4u l=0.13u
xds0n s0p m0n s0t vss sg13_lv_nmos w=4u l=0.13u
xxs0p s0n s0p s0h vss sg13_lv_nmos w=4u l=0.13u
xxs0n s0p s0n s0h vss sg13_lv_nmos w=4u l=0.13u
xks0t s0t dckp s0c vss sg13_lv_nmos w=4u l=0.13u
xks0h s0h dckn s0c vss sg13_lv_nmos w=4u l=0.13u
xis0 s0c nbias vss vss sg13_lv_nmos w=24u l=0.3u ng=2
xws0p s0p vss cparasitic c=2f
xws0n s0n vss cparasitic c=2f

* master 1, transparent while the clock is low
xrm1p vdd m1p vss rppd w=1u l=4.5u
xrm1n vdd m1n vss rppd w=1u l=4.5u
xdm1p m1n s0p m1t vss sg13_lv_nmos w=4u l=0.13u
xdm1n m1p s0n m1t vss sg13_lv_nmos w=4u l=0.13u
xxm1p m1n m1p m1h vss sg13_lv_nmos w=4u l=0.13u
xxm1n m1p m1n m1h vss sg13_lv_nmos w=4u l=0.13u
xkm1t m1t dckn m1c vss sg13_lv_nmos w=4u l=0.13u
xkm1h m1h dckp m1c vss sg13_lv_nmos w=4u l=0.13u
xim1 m1c nbias vss vss sg13_lv_nmos w=24u l=0.3u ng=2
xwm1p m1p vss cparasitic c=2f
xwm1n m1n vss cparasitic c=2f

* slave 1, transparent while the clock is high
xrs1p vdd s1p vss rppd w=1u l=4.5u
xrs1n vdd s1n vss rppd w=1u l=4.5u
xds1p s1n m1p s1t vss sg13_lv_nmos w=4u l=0.13u
xds1n s1p m1n s1t vss sg13_lv_nmos w=4u l=0.13u
xxs1p s1n s1p s1h vss sg13_lv_nmos w=4u l=0.13u
xxs1n s1p s1n s1h vss sg13_lv_nmos w=4u l=0.13u
xks1t s1t dckp s1c vss sg13_lv_nmos w=4u l=0.13u
xks1h s1h dckn s1c vss sg13_lv_nmos w=4u l=0.13u
xis1 s1c nbias vss vss sg13_lv_nmos w=24u l=0.3u ng=2
xws1p s1p vss cparasitic c=2f
xws1n s1n vss cparasitic c=2f

* master 2, transparent while the clock is low
xrm2p vdd m2p vss rppd w=1u l=4.5u
xrm2n vdd m2n vss rppd w=1u l=4.5u
xdm2p m2n s1p m2t vss sg13_lv_nmos w=4u l=0.13u
xdm2n m2p s1n m2t vss sg13_lv_nmos w=4u l=0.13u
xxm2p m2n m2p m2h vss sg13_lv_nmos w=4u l=0.13u
xxm2n m2p m2n m2h vss sg13_lv_nmos w=4u l=0.13u
xkm2t m2t dckn m2c vss sg13_lv_nmos w=4u l=0.13u
xkm2h m2h dckp m2c vss sg13_lv_nmos w=4u l=0.13u
xim2 m2c nbias vss vss sg13_lv_nmos w=24u l=0.3u ng=2
xwm2p m2p vss cparasitic c=2f
xwm2n m2n vss cparasitic c=2f

* slave 2, transparent while the clock is high
xrs2p vdd s2p vss rppd w=1u l=4.5u
xrs2n vdd s2n vss rppd w=1u l=4.5u
xds2p s2n m2p s2t vss sg13_lv_nmos w=4u l=0.13u
xds2n s2p m2n s2t vss sg13_lv_nmos w=4u l=0.13u
xxs2p s2n s2p s2h vss sg13_lv_nmos w=4u l=0.13u
xxs2n s2p s2n s2h vss sg13_lv_nmos w=4u l=0.13u
xks2t s2t dckp s2c vss sg13_lv_nmos w=4u l=0.13u
xks2h s2h dckn s2c vss sg13_lv_nmos w=4u l=0.13u
xis2 s2c nbias vss vss sg13_lv_nmos w=24u l=0.3u ng=2
xws2p s2p vss cparasitic c=2f
xws2n s2n vss cparasitic c=2f

* enable
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* converters to CMOS
* While en is low each converter output is held low, so every select line is low, and the
* ring keeps running.
xam0p m0a m0p m0e vss sg13_lv_nmos w=4u l=0.13u ; fully switched by the latch swing
xam0n m0x m0n m0e vss sg13_lv_nmos w=4u l=0.13u
xlm0a m0a m0a vdd vdd sg13_lv_pmos w=12u l=0.13u ; mirror
xlm0x m0x m0a vdd vdd sg13_lv_pmos w=12u l=0.13u
xtm0 m0e nbias vss vss sg13_lv_nmos w=32u l=0.3u ; 400 uA at tt, for a 50 ps rise of the mirror output
xqm0 m0x enb vss vss sg13_lv_nmos w=1u l=0.13u ; en low holds the select low
xbnm0 m0g m0x vss vss sg13_lv_nmos w=4u l=0.13u ; fan-out four into the output stage
xbpm0 m0g m0x vdd vdd sg13_lv_pmos w=10u l=0.13u
xonm0 m0 m0g vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; sources the slicer's pulse charge through its clocked PMOS
xopm0 m0 m0g vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xwm0 m0 vss cparasitic c=20f

xas0p s0a s0p s0e vss sg13_lv_nmos w=4u l=0.13u
xas0n s0x s0n s0e vss sg13_lv_nmos w=4u l=0.13u
xls0a s0a s0a vdd vdd sg13_lv_pmos w=12u l=0.13u
xls0x s0x s0a vdd vdd sg13_lv_pmos w=12u l=0.13u
xts0 s0e nbias vss vss sg13_lv_nmos w=32u l=0.3u
xqs0 s0x enb vss vss sg13_lv_nmos w=1u l=0.13u
xbns0 s0g s0x vss vss sg13_lv_nmos w=4u l=0.13u
xbps0 s0g s0x vdd vdd sg13_lv_pmos w=10u l=0.13u
xons0 s0 s0g vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xops0 s0 s0g vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xws0 s0 vss cparasitic c=20f

xam1p m1a m1p m1e vss sg13_lv_nmos w=4u l=0.13u
xam1n m1x m1n m1e vss sg13_lv_nmos w=4u l=0.13u
xlm1a m1a m1a vdd vdd sg13_lv_pmos w=12u l=0.13u
xlm1x m1x m1a vdd vdd sg13_lv_pmos w=12u l=0.13u
xtm1 m1e nbias vss vss sg13_lv_nmos w=32u l=0.3u
xqm1 m1x enb vss vss sg13_lv_nmos w=1u l=0.13u
xbnm1 m1g m1x vss vss sg13_lv_nmos w=4u l=0.13u
xbpm1 m1g m1x vdd vdd sg13_lv_pmos w=10u l=0.13u
xonm1 m1 m1g vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xopm1 m1 m1g vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xwm1 m1 vss cparasitic c=20f

xas1p s1a s1p s1e vss sg13_lv_nmos w=4u l=0.13u
xas1n s1x s1n s1e vss sg13_lv_nmos w=4u l=0.13u
xls1a s1a s1a vdd vdd sg13_lv_pmos w=12u l=0.13u
xls1x s1x s1a vdd vdd sg13_lv_pmos w=12u l=0.13u
xts1 s1e nbias vss vss sg13_lv_nmos w=32u l=0.3u
xqs1 s1x enb vss vss sg13_lv_nmos w=1u l=0.13u
xbns1 s1g s1x vss vss sg13_lv_nmos w=4u l=0.13u
xbps1 s1g s1x vdd vdd sg13_lv_pmos w=10u l=0.13u
xons1 s1 s1g vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xops1 s1 s1g vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xws1 s1 vss cparasitic c=20f

xam2p m2a m2p m2e vss sg13_lv_nmos w=4u l=0.13u
xam2n m2x m2n m2e vss sg13_lv_nmos w=4u l=0.13u
xlm2a m2a m2a vdd vdd sg13_lv_pmos w=12u l=0.13u
xlm2x m2x m2a vdd vdd sg13_lv_pmos w=12u l=0.13u
xtm2 m2e nbias vss vss sg13_lv_nmos w=32u l=0.3u
xqm2 m2x enb vss vss sg13_lv_nmos w=1u l=0.13u
xbnm2 m2g m2x vss vss sg13_lv_nmos w=4u l=0.13u
xbpm2 m2g m2x vdd vdd sg13_lv_pmos w=10u l=0.13u
xonm2 m2 m2g vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xopm2 m2 m2g vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xwm2 m2 vss cparasitic c=20f

xas2p s2a s2p s2e vss sg13_lv_nmos w=4u l=0.13u
xas2n s2x s2n s2e vss sg13_lv_nmos w=4u l=0.13u
xls2a s2a s2a vdd vdd sg13_lv_pmos w=12u l=0.13u
xls2x s2x s2a vdd vdd sg13_lv_pmos w=12u l=0.13u
xts2 s2e nbias vss vss sg13_lv_nmos w=32u l=0.3u
xqs2 s2x enb vss vss sg13_lv_nmos w=1u l=0.13u
xbns2 s2g s2x vss vss sg13_lv_nmos w=4u l=0.13u
xbps2 s2g s2x vdd vdd sg13_lv_pmos w=10u l=0.13u
xons2 s2 s2g vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xops2 s2 s2g vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
xws2 s2 vss cparasitic c=20f

.ends quosix_div3
