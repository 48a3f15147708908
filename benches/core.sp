QUOSIX core: transconductance into BB1 A at 1 GHz, lo1 phase held high
* The core drives the three BB1 stages. With g1p high, mixer a1 passes LNA 1 to BB1 A
* (and c2 passes LNA 2 to BB1 C). vmap and vman sense the current into BB1 A.

.include $ROOT/circuits/quosix_ota.sp
.include $ROOT/circuits/quosix_bb1.sp
.include $ROOT/circuits/quosix_bias.sp

vdd vdd 0 {vdd}

* RF from 2 x 50 ohm, 1 V differential EMF, DC blocked so the pins keep their own bias
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp sp1 50
rsn sn sn1 50
csp sp1 rfp 1n
csn sn1 rfn 1n

* LO gates held at DC through 50 ohm, phase 1 high
vg1p s1p 0 {vdd}
vg2p s2p 0 0
vg3p s3p 0 0
vg1n s1n 0 0
vg2n s2n 0 0
vg3n s3n 0 0
rg1p s1p g1p 50
rg2p s2p g2p 50
rg3p s3p g3p 50
rg1n s1n g1n 50
rg2n s2n g2n 50
rg3n s3n g3n 50

* bias block on its 50 uA reference, the summing stages' currents taken from vdd
iref vdd iref 50u
xbias vdd 0 iref ref025 ref06 ibcs ibfd iba ibb ibc vdd vdd vdd quosix_bias

xcore vdd 0 rfp rfn g1p g2p g3p g1n g2n g3n bap ban bbp bbn bcp bcn
+ ref025 ref06 ibcs ibfd quosix_core

vmap bap bap_in 0
vman ban ban_in 0
xbb1a vdd 0 bap_in ban_in vap van ref025 iba trim_ap trim_an quosix_bb1
xbb1b vdd 0 bbp bbn vbp vbn ref025 ibb trim_bp trim_bn quosix_bb1
xbb1c vdd 0 bcp bcn vcp vcn ref025 ibc trim_cp trim_cn quosix_bb1

* trim currents held at zero
itap 0 trim_ap 0
itan 0 trim_an 0
itbp 0 trim_bp 0
itbn 0 trim_bn 0
itcp 0 trim_cp 0
itcn 0 trim_cn 0

.control
set num_threads=1
save v(rfp) v(rfn) i(vmap) i(vman)
ac lin 1 1e9 1e9
let gm_a_ms = 1000 * mag((i(vmap) - i(vman)) / 2) / mag(v(rfp) - v(rfn))
echo "gm_a_ms = $&gm_a_ms"
.endc
.end
