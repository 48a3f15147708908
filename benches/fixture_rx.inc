* QUOSIX receiver in its testbench: supply, RF source, six LO phases, loads
* The including deck sets flo, frf, vhalf (tone), fblk and vblk (blocker), and includes
* the LO sources.
.include $ROOT/circuits/quosix_core.sp
.include $ROOT/circuits/quosix_bb1.sp
.include $ROOT/circuits/quosix_sum.sp
.include $ROOT/circuits/quosix_rx.sp

.param tlo={1/flo}

vdd vdd 0 {vdd}
iref vdd iref 50u

* RF source, 2 x 50 ohm, tone plus blocker, DC blocked so the pins keep their own bias
vsp sp 0 dc 0 sin(0 {vhalf} {frf})
vsn sn 0 dc 0 sin(0 {-vhalf} {frf})
vbp sbp sp dc 0 sin(0 {vblk} {fblk})
vbn sbn sn dc 0 sin(0 {-vblk} {fblk})
rsp sbp sp1 50
rsn sbn sn1 50
csp sp1 sp2 1n
csn sn1 rfn 1n
vsense sp2 rfp 0

* LO phases through 50 ohm: the including deck adds the six sources from lo_run.inc or lo_static.inc
rlo1p s1p lo1p 50
rlo2p s2p lo2p 50
rlo3p s3p lo3p 50
rlo1n s1n lo1n 50
rlo2n s2n lo2n 50
rlo3n s3n lo3n 50

* trim currents held at zero
itap 0 trim_ap 0
itan 0 trim_an 0
itbp 0 trim_bp 0
itbn 0 trim_bn 0
itcp 0 trim_cp 0
itcn 0 trim_cn 0

xrx vdd 0 rfp rfn lo1p lo2p lo3p lo1n lo2n lo3n iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n quosix_rx

* pad and ADC input
cl1p out1p 0 2p
cl1n out1n 0 2p
cl2p out2p 0 2p
cl2n out2n 0 2p
cl3p out3p 0 2p
cl3n out3n 0 2p
