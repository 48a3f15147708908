* QUOSIX receiver's testbench ports shared by the reference and the LO generator variant:
* supply, reference current, RF source, trim currents, loads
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

* trim currents held at zero
itap 0 trim_ap 0
itan 0 trim_an 0
itbp 0 trim_bp 0
itbn 0 trim_bn 0
itcp 0 trim_cp 0
itcn 0 trim_cn 0

* pad and ADC input
cl1p out1p 0 2p
cl1n out1n 0 2p
cl2p out2p 0 2p
cl2n out2n 0 2p
cl3p out3p 0 2p
cl3n out3n 0 2p
