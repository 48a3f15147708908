* QUOSIX receiver: bias, LO drivers, core, first baseband stages and summing stages
.subckt quosix_rx vdd vss rfp rfn lo1p lo2p lo3p lo1n lo2n lo3n iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n

xbias vdd vss iref ref025 ref06 ibcs ibfd iba ibb ibc ibs1 ibs2 ibs3 quosix_bias

* LO drivers, one per phase, each on four switch gates
xdrv1p vdd vss lo1p g1p quosix_lodrv
xdrv2p vdd vss lo2p g2p quosix_lodrv
xdrv3p vdd vss lo3p g3p quosix_lodrv
xdrv1n vdd vss lo1n g1n quosix_lodrv
xdrv2n vdd vss lo2n g2n quosix_lodrv
xdrv3n vdd vss lo3n g3n quosix_lodrv

* LO gate routing from each driver to the core's edge, estimated. The lines inside the
* drawn core (111 fF each) come with its extraction.
xwg1p g1p vss cparasitic c=30f
xwg2p g2p vss cparasitic c=30f
xwg3p g3p vss cparasitic c=30f
xwg1n g1n vss cparasitic c=30f
xwg2n g2n vss cparasitic c=30f
xwg3n g3n vss cparasitic c=30f

xcore vdd vss rfp rfn g1p g2p g3p g1n g2n g3n bap ban bbp bbn bcp bcn
+ ref025 ref06 ibcs ibfd quosix_core

* first stage, inverting transimpedance
xbb1a vdd vss bap ban vap van ref025 iba trim_ap trim_an quosix_bb1
xbb1b vdd vss bbp bbn vbp vbn ref025 ibb trim_bp trim_bn quosix_bb1
xbb1c vdd vss bcp bcn vcp vcn ref025 ibc trim_cp trim_cn quosix_bb1

* second stage, each SUM giving (a+b)/2
* out1 = (VA-VC)/2, with VC fed crossed
xsum1 vdd vss vap van vcn vcp out1p out1n ref025 ibs1 quosix_sum
* out2 = (VA+VB)/2
xsum2 vdd vss vap van vbp vbn out2p out2n ref025 ibs2 quosix_sum
* out3 = (VB+VC)/2
xsum3 vdd vss vbp vbn vcp vcn out3p out3n ref025 ibs3 quosix_sum
.ends quosix_rx
