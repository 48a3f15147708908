QUOSIX LO generator recovery from every state of the ring

.include $ROOT/circuits/quosix_logen.sp
.include $ROOT/benches/logen_load.inc

.param fck=3e9 vpeak=0.2 tedge=25p swing=0.35 vchannel=0.25 release=2n
.csparam fck={fck}
.csparam supply_v={vdd}
.csparam vchannel={vchannel}
.csparam release={release}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
* The trapezoids start from 0 V, their mean, so the AC-coupled clock buffer starts centred
* on its trip points. From a pulse that starts at one level the buffer needs about 2 ns
* before ck follows.
vclkp srcp 0 pwl(0 0 {tedge/2} {vpeak} {0.5/fck-tedge/2} {vpeak} {0.5/fck+tedge/2} {-vpeak} {1/fck-tedge/2} {-vpeak} {1/fck} 0) r=0
vclkn srcn 0 pwl(0 0 {tedge/2} {-vpeak} {0.5/fck-tedge/2} {-vpeak} {0.5/fck+tedge/2} {vpeak} {1/fck-tedge/2} {vpeak} {1/fck} 0) r=0

* nominal switch for the gate threshold, same size as in the mixer quad
vcm cm 0 {vchannel}
vdrain drain 0 {vchannel+5m}
xreference drain gref cm 0 sg13_lv_nmos w=56u l=0.13u ng=8 mm_ok=0
vgref gref 0 {vdd}

* Each ring state is held by switches on the latch outputs until the clock buffer follows the
* pins, and released at 2 ns: initial conditions alone are lost while the AC-coupled
* buffer starts, and the correct ring then leaves most states before its first regular period.
vhold_high hold_high 0 {vdd}
vhold_low hold_low 0 {vdd-swing}
vrelease release_ctl 0 pwl(0 1 {release} 1 {release+10p} 0)
.model hold sw vt=0.5 vh=0.1 ron=20 roff=1e12

* eight generators, copy k starting from ring state q0 q1 q2 = k in binary
* 000
rp0 srcp ckp0 50
rn0 srcn ckn0 50
xg0 vdd 0 ckp0 ckn0 en o0_1p o0_2p o0_3p o0_1n o0_2n o0_3n quosix_logen
xl0lo1p vdd 0 o0_1p logen_load
xl0lo2p vdd 0 o0_2p logen_load
xl0lo3p vdd 0 o0_3p logen_load
xl0lo1n vdd 0 o0_1n logen_load
xl0lo2n vdd 0 o0_2n logen_load
xl0lo3n vdd 0 o0_3n logen_load
sxg0_xdiv_m0p xg0.xdiv.m0p hold_low release_ctl 0 hold
sxg0_xdiv_m0n xg0.xdiv.m0n hold_high release_ctl 0 hold
sxg0_xdiv_s0p xg0.xdiv.s0p hold_low release_ctl 0 hold
sxg0_xdiv_s0n xg0.xdiv.s0n hold_high release_ctl 0 hold
sxg0_xdiv_m1p xg0.xdiv.m1p hold_low release_ctl 0 hold
sxg0_xdiv_m1n xg0.xdiv.m1n hold_high release_ctl 0 hold
sxg0_xdiv_s1p xg0.xdiv.s1p hold_low release_ctl 0 hold
sxg0_xdiv_s1n xg0.xdiv.s1n hold_high release_ctl 0 hold
sxg0_xdiv_m2p xg0.xdiv.m2p hold_low release_ctl 0 hold
sxg0_xdiv_m2n xg0.xdiv.m2n hold_high release_ctl 0 hold
sxg0_xdiv_s2p xg0.xdiv.s2p hold_low release_ctl 0 hold
sxg0_xdiv_s2n xg0.xdiv.s2n hold_high release_ctl 0 hold

* 001
rp1 srcp ckp1 50
rn1 srcn ckn1 50
xg1 vdd 0 ckp1 ckn1 en o1_1p o1_2p o1_3p o1_1n o1_2n o1_3n quosix_logen
xl1lo1p vdd 0 o1_1p logen_load
xl1lo2p vdd 0 o1_2p logen_load
xl1lo3p vdd 0 o1_3p logen_load
xl1lo1n vdd 0 o1_1n logen_load
xl1lo2n vdd 0 o1_2n logen_load
xl1lo3n vdd 0 o1_3n logen_load
sxg1_xdiv_m0p xg1.xdiv.m0p hold_low release_ctl 0 hold
sxg1_xdiv_m0n xg1.xdiv.m0n hold_high release_ctl 0 hold
sxg1_xdiv_s0p xg1.xdiv.s0p hold_low release_ctl 0 hold
sxg1_xdiv_s0n xg1.xdiv.s0n hold_high release_ctl 0 hold
sxg1_xdiv_m1p xg1.xdiv.m1p hold_low release_ctl 0 hold
sxg1_xdiv_m1n xg1.xdiv.m1n hold_high release_ctl 0 hold
sxg1_xdiv_s1p xg1.xdiv.s1p hold_low release_ctl 0 hold
sxg1_xdiv_s1n xg1.xdiv.s1n hold_high release_ctl 0 hold
sxg1_xdiv_m2p xg1.xdiv.m2p hold_high release_ctl 0 hold
sxg1_xdiv_m2n xg1.xdiv.m2n hold_low release_ctl 0 hold
sxg1_xdiv_s2p xg1.xdiv.s2p hold_high release_ctl 0 hold
sxg1_xdiv_s2n xg1.xdiv.s2n hold_low release_ctl 0 hold

* 010
rp2 srcp ckp2 50
rn2 srcn ckn2 50
xg2 vdd 0 ckp2 ckn2 en o2_1p o2_2p o2_3p o2_1n o2_2n o2_3n quosix_logen
xl2lo1p vdd 0 o2_1p logen_load
xl2lo2p vdd 0 o2_2p logen_load
xl2lo3p vdd 0 o2_3p logen_load
xl2lo1n vdd 0 o2_1n logen_load
xl2lo2n vdd 0 o2_2n logen_load
xl2lo3n vdd 0 o2_3n logen_load
sxg2_xdiv_m0p xg2.xdiv.m0p hold_low release_ctl 0 hold
sxg2_xdiv_m0n xg2.xdiv.m0n hold_high release_ctl 0 hold
sxg2_xdiv_s0p xg2.xdiv.s0p hold_low release_ctl 0 hold
sxg2_xdiv_s0n xg2.xdiv.s0n hold_high release_ctl 0 hold
sxg2_xdiv_m1p xg2.xdiv.m1p hold_high release_ctl 0 hold
sxg2_xdiv_m1n xg2.xdiv.m1n hold_low release_ctl 0 hold
sxg2_xdiv_s1p xg2.xdiv.s1p hold_high release_ctl 0 hold
sxg2_xdiv_s1n xg2.xdiv.s1n hold_low release_ctl 0 hold
sxg2_xdiv_m2p xg2.xdiv.m2p hold_low release_ctl 0 hold
sxg2_xdiv_m2n xg2.xdiv.m2n hold_high release_ctl 0 hold
sxg2_xdiv_s2p xg2.xdiv.s2p hold_low release_ctl 0 hold
sxg2_xdiv_s2n xg2.xdiv.s2n hold_high release_ctl 0 hold

* 011
rp3 srcp ckp3 50
rn3 srcn ckn3 50
xg3 vdd 0 ckp3 ckn3 en o3_1p o3_2p o3_3p o3_1n o3_2n o3_3n quosix_logen
xl3lo1p vdd 0 o3_1p logen_load
xl3lo2p vdd 0 o3_2p logen_load
xl3lo3p vdd 0 o3_3p logen_load
xl3lo1n vdd 0 o3_1n logen_load
xl3lo2n vdd 0 o3_2n logen_load
xl3lo3n vdd 0 o3_3n logen_load
sxg3_xdiv_m0p xg3.xdiv.m0p hold_low release_ctl 0 hold
sxg3_xdiv_m0n xg3.xdiv.m0n hold_high release_ctl 0 hold
sxg3_xdiv_s0p xg3.xdiv.s0p hold_low release_ctl 0 hold
sxg3_xdiv_s0n xg3.xdiv.s0n hold_high release_ctl 0 hold
sxg3_xdiv_m1p xg3.xdiv.m1p hold_high release_ctl 0 hold
sxg3_xdiv_m1n xg3.xdiv.m1n hold_low release_ctl 0 hold
sxg3_xdiv_s1p xg3.xdiv.s1p hold_high release_ctl 0 hold
sxg3_xdiv_s1n xg3.xdiv.s1n hold_low release_ctl 0 hold
sxg3_xdiv_m2p xg3.xdiv.m2p hold_high release_ctl 0 hold
sxg3_xdiv_m2n xg3.xdiv.m2n hold_low release_ctl 0 hold
sxg3_xdiv_s2p xg3.xdiv.s2p hold_high release_ctl 0 hold
sxg3_xdiv_s2n xg3.xdiv.s2n hold_low release_ctl 0 hold

* 100
rp4 srcp ckp4 50
rn4 srcn ckn4 50
xg4 vdd 0 ckp4 ckn4 en o4_1p o4_2p o4_3p o4_1n o4_2n o4_3n quosix_logen
xl4lo1p vdd 0 o4_1p logen_load
xl4lo2p vdd 0 o4_2p logen_load
xl4lo3p vdd 0 o4_3p logen_load
xl4lo1n vdd 0 o4_1n logen_load
xl4lo2n vdd 0 o4_2n logen_load
xl4lo3n vdd 0 o4_3n logen_load
sxg4_xdiv_m0p xg4.xdiv.m0p hold_high release_ctl 0 hold
sxg4_xdiv_m0n xg4.xdiv.m0n hold_low release_ctl 0 hold
sxg4_xdiv_s0p xg4.xdiv.s0p hold_high release_ctl 0 hold
sxg4_xdiv_s0n xg4.xdiv.s0n hold_low release_ctl 0 hold
sxg4_xdiv_m1p xg4.xdiv.m1p hold_low release_ctl 0 hold
sxg4_xdiv_m1n xg4.xdiv.m1n hold_high release_ctl 0 hold
sxg4_xdiv_s1p xg4.xdiv.s1p hold_low release_ctl 0 hold
sxg4_xdiv_s1n xg4.xdiv.s1n hold_high release_ctl 0 hold
sxg4_xdiv_m2p xg4.xdiv.m2p hold_low release_ctl 0 hold
sxg4_xdiv_m2n xg4.xdiv.m2n hold_high release_ctl 0 hold
sxg4_xdiv_s2p xg4.xdiv.s2p hold_low release_ctl 0 hold
sxg4_xdiv_s2n xg4.xdiv.s2n hold_high release_ctl 0 hold

* 101
rp5 srcp ckp5 50
rn5 srcn ckn5 50
xg5 vdd 0 ckp5 ckn5 en o5_1p o5_2p o5_3p o5_1n o5_2n o5_3n quosix_logen
xl5lo1p vdd 0 o5_1p logen_load
xl5lo2p vdd 0 o5_2p logen_load
xl5lo3p vdd 0 o5_3p logen_load
xl5lo1n vdd 0 o5_1n logen_load
xl5lo2n vdd 0 o5_2n logen_load
xl5lo3n vdd 0 o5_3n logen_load
sxg5_xdiv_m0p xg5.xdiv.m0p hold_high release_ctl 0 hold
sxg5_xdiv_m0n xg5.xdiv.m0n hold_low release_ctl 0 hold
sxg5_xdiv_s0p xg5.xdiv.s0p hold_high release_ctl 0 hold
sxg5_xdiv_s0n xg5.xdiv.s0n hold_low release_ctl 0 hold
sxg5_xdiv_m1p xg5.xdiv.m1p hold_low release_ctl 0 hold
sxg5_xdiv_m1n xg5.xdiv.m1n hold_high release_ctl 0 hold
sxg5_xdiv_s1p xg5.xdiv.s1p hold_low release_ctl 0 hold
sxg5_xdiv_s1n xg5.xdiv.s1n hold_high release_ctl 0 hold
sxg5_xdiv_m2p xg5.xdiv.m2p hold_high release_ctl 0 hold
sxg5_xdiv_m2n xg5.xdiv.m2n hold_low release_ctl 0 hold
sxg5_xdiv_s2p xg5.xdiv.s2p hold_high release_ctl 0 hold
sxg5_xdiv_s2n xg5.xdiv.s2n hold_low release_ctl 0 hold

* 110
rp6 srcp ckp6 50
rn6 srcn ckn6 50
xg6 vdd 0 ckp6 ckn6 en o6_1p o6_2p o6_3p o6_1n o6_2n o6_3n quosix_logen
xl6lo1p vdd 0 o6_1p logen_load
xl6lo2p vdd 0 o6_2p logen_load
xl6lo3p vdd 0 o6_3p logen_load
xl6lo1n vdd 0 o6_1n logen_load
xl6lo2n vdd 0 o6_2n logen_load
xl6lo3n vdd 0 o6_3n logen_load
sxg6_xdiv_m0p xg6.xdiv.m0p hold_high release_ctl 0 hold
sxg6_xdiv_m0n xg6.xdiv.m0n hold_low release_ctl 0 hold
sxg6_xdiv_s0p xg6.xdiv.s0p hold_high release_ctl 0 hold
sxg6_xdiv_s0n xg6.xdiv.s0n hold_low release_ctl 0 hold
sxg6_xdiv_m1p xg6.xdiv.m1p hold_high release_ctl 0 hold
sxg6_xdiv_m1n xg6.xdiv.m1n hold_low release_ctl 0 hold
sxg6_xdiv_s1p xg6.xdiv.s1p hold_high release_ctl 0 hold
sxg6_xdiv_s1n xg6.xdiv.s1n hold_low release_ctl 0 hold
sxg6_xdiv_m2p xg6.xdiv.m2p hold_low release_ctl 0 hold
sxg6_xdiv_m2n xg6.xdiv.m2n hold_high release_ctl 0 hold
sxg6_xdiv_s2p xg6.xdiv.s2p hold_low release_ctl 0 hold
sxg6_xdiv_s2n xg6.xdiv.s2n hold_high release_ctl 0 hold

* 111
rp7 srcp ckp7 50
rn7 srcn ckn7 50
xg7 vdd 0 ckp7 ckn7 en o7_1p o7_2p o7_3p o7_1n o7_2n o7_3n quosix_logen
xl7lo1p vdd 0 o7_1p logen_load
xl7lo2p vdd 0 o7_2p logen_load
xl7lo3p vdd 0 o7_3p logen_load
xl7lo1n vdd 0 o7_1n logen_load
xl7lo2n vdd 0 o7_2n logen_load
xl7lo3n vdd 0 o7_3n logen_load
sxg7_xdiv_m0p xg7.xdiv.m0p hold_high release_ctl 0 hold
sxg7_xdiv_m0n xg7.xdiv.m0n hold_low release_ctl 0 hold
sxg7_xdiv_s0p xg7.xdiv.s0p hold_high release_ctl 0 hold
sxg7_xdiv_s0n xg7.xdiv.s0n hold_low release_ctl 0 hold
sxg7_xdiv_m1p xg7.xdiv.m1p hold_high release_ctl 0 hold
sxg7_xdiv_m1n xg7.xdiv.m1n hold_low release_ctl 0 hold
sxg7_xdiv_s1p xg7.xdiv.s1p hold_high release_ctl 0 hold
sxg7_xdiv_s1n xg7.xdiv.s1n hold_low release_ctl 0 hold
sxg7_xdiv_m2p xg7.xdiv.m2p hold_high release_ctl 0 hold
sxg7_xdiv_m2n xg7.xdiv.m2n hold_low release_ctl 0 hold
sxg7_xdiv_s2p xg7.xdiv.s2p hold_high release_ctl 0 hold
sxg7_xdiv_s2n xg7.xdiv.s2n hold_low release_ctl 0 hold

.control
set num_threads=1

* gate threshold of the nominal switch, read as benches/lodrv.sp does
op
let gate_threshold = @n.xreference.nsg13_lv_nmos[vth]
let vgate = vchannel + gate_threshold
alter vgref = $&vgate
op
let gate_threshold = @n.xreference.nsg13_lv_nmos[vth]
let threshold = vchannel + gate_threshold
set switch_level = "$&threshold"
let fck_value = fck
set clock = "$&fck_value"
let supply_value = supply_v
set supply = "$&supply_value"

* eight clock periods after the release
let tstop = release + 8/fck
save v(xg0.ck) v(xg0.xdiv.s0p) v(xg0.xdiv.s0n) v(xg0.xdiv.s1p) v(xg0.xdiv.s1n) v(xg0.xdiv.s2p) v(xg0.xdiv.s2n) v(xl0lo1p.gate) v(xl0lo2p.gate) v(xl0lo3p.gate) v(xl0lo1n.gate) v(xl0lo2n.gate) v(xl0lo3n.gate)
save v(xg1.ck) v(xg1.xdiv.s0p) v(xg1.xdiv.s0n) v(xg1.xdiv.s1p) v(xg1.xdiv.s1n) v(xg1.xdiv.s2p) v(xg1.xdiv.s2n) v(xl1lo1p.gate) v(xl1lo2p.gate) v(xl1lo3p.gate) v(xl1lo1n.gate) v(xl1lo2n.gate) v(xl1lo3n.gate)
save v(xg2.ck) v(xg2.xdiv.s0p) v(xg2.xdiv.s0n) v(xg2.xdiv.s1p) v(xg2.xdiv.s1n) v(xg2.xdiv.s2p) v(xg2.xdiv.s2n) v(xl2lo1p.gate) v(xl2lo2p.gate) v(xl2lo3p.gate) v(xl2lo1n.gate) v(xl2lo2n.gate) v(xl2lo3n.gate)
save v(xg3.ck) v(xg3.xdiv.s0p) v(xg3.xdiv.s0n) v(xg3.xdiv.s1p) v(xg3.xdiv.s1n) v(xg3.xdiv.s2p) v(xg3.xdiv.s2n) v(xl3lo1p.gate) v(xl3lo2p.gate) v(xl3lo3p.gate) v(xl3lo1n.gate) v(xl3lo2n.gate) v(xl3lo3n.gate)
save v(xg4.ck) v(xg4.xdiv.s0p) v(xg4.xdiv.s0n) v(xg4.xdiv.s1p) v(xg4.xdiv.s1n) v(xg4.xdiv.s2p) v(xg4.xdiv.s2n) v(xl4lo1p.gate) v(xl4lo2p.gate) v(xl4lo3p.gate) v(xl4lo1n.gate) v(xl4lo2n.gate) v(xl4lo3n.gate)
save v(xg5.ck) v(xg5.xdiv.s0p) v(xg5.xdiv.s0n) v(xg5.xdiv.s1p) v(xg5.xdiv.s1n) v(xg5.xdiv.s2p) v(xg5.xdiv.s2n) v(xl5lo1p.gate) v(xl5lo2p.gate) v(xl5lo3p.gate) v(xl5lo1n.gate) v(xl5lo2n.gate) v(xl5lo3n.gate)
save v(xg6.ck) v(xg6.xdiv.s0p) v(xg6.xdiv.s0n) v(xg6.xdiv.s1p) v(xg6.xdiv.s1n) v(xg6.xdiv.s2p) v(xg6.xdiv.s2n) v(xl6lo1p.gate) v(xl6lo2p.gate) v(xl6lo3p.gate) v(xl6lo1n.gate) v(xl6lo2n.gate) v(xl6lo3n.gate)
save v(xg7.ck) v(xg7.xdiv.s0p) v(xg7.xdiv.s0n) v(xg7.xdiv.s1p) v(xg7.xdiv.s1n) v(xg7.xdiv.s2p) v(xg7.xdiv.s2n) v(xl7lo1p.gate) v(xl7lo2p.gate) v(xl7lo3p.gate) v(xl7lo1n.gate) v(xl7lo2n.gate) v(xl7lo3n.gate)
tran 1p $&tstop 0 2p

set wr_singlescale
set wr_vecnames
wrdata recovery_0.txt v(xg0.ck) v(xg0.xdiv.s0p) v(xg0.xdiv.s0n) v(xg0.xdiv.s1p) v(xg0.xdiv.s1n) v(xg0.xdiv.s2p) v(xg0.xdiv.s2n) v(xl0lo1p.gate) v(xl0lo2p.gate) v(xl0lo3p.gate) v(xl0lo1n.gate) v(xl0lo2n.gate) v(xl0lo3n.gate)
wrdata recovery_1.txt v(xg1.ck) v(xg1.xdiv.s0p) v(xg1.xdiv.s0n) v(xg1.xdiv.s1p) v(xg1.xdiv.s1n) v(xg1.xdiv.s2p) v(xg1.xdiv.s2n) v(xl1lo1p.gate) v(xl1lo2p.gate) v(xl1lo3p.gate) v(xl1lo1n.gate) v(xl1lo2n.gate) v(xl1lo3n.gate)
wrdata recovery_2.txt v(xg2.ck) v(xg2.xdiv.s0p) v(xg2.xdiv.s0n) v(xg2.xdiv.s1p) v(xg2.xdiv.s1n) v(xg2.xdiv.s2p) v(xg2.xdiv.s2n) v(xl2lo1p.gate) v(xl2lo2p.gate) v(xl2lo3p.gate) v(xl2lo1n.gate) v(xl2lo2n.gate) v(xl2lo3n.gate)
wrdata recovery_3.txt v(xg3.ck) v(xg3.xdiv.s0p) v(xg3.xdiv.s0n) v(xg3.xdiv.s1p) v(xg3.xdiv.s1n) v(xg3.xdiv.s2p) v(xg3.xdiv.s2n) v(xl3lo1p.gate) v(xl3lo2p.gate) v(xl3lo3p.gate) v(xl3lo1n.gate) v(xl3lo2n.gate) v(xl3lo3n.gate)
wrdata recovery_4.txt v(xg4.ck) v(xg4.xdiv.s0p) v(xg4.xdiv.s0n) v(xg4.xdiv.s1p) v(xg4.xdiv.s1n) v(xg4.xdiv.s2p) v(xg4.xdiv.s2n) v(xl4lo1p.gate) v(xl4lo2p.gate) v(xl4lo3p.gate) v(xl4lo1n.gate) v(xl4lo2n.gate) v(xl4lo3n.gate)
wrdata recovery_5.txt v(xg5.ck) v(xg5.xdiv.s0p) v(xg5.xdiv.s0n) v(xg5.xdiv.s1p) v(xg5.xdiv.s1n) v(xg5.xdiv.s2p) v(xg5.xdiv.s2n) v(xl5lo1p.gate) v(xl5lo2p.gate) v(xl5lo3p.gate) v(xl5lo1n.gate) v(xl5lo2n.gate) v(xl5lo3n.gate)
wrdata recovery_6.txt v(xg6.ck) v(xg6.xdiv.s0p) v(xg6.xdiv.s0n) v(xg6.xdiv.s1p) v(xg6.xdiv.s1n) v(xg6.xdiv.s2p) v(xg6.xdiv.s2n) v(xl6lo1p.gate) v(xl6lo2p.gate) v(xl6lo3p.gate) v(xl6lo1n.gate) v(xl6lo2n.gate) v(xl6lo3n.gate)
wrdata recovery_7.txt v(xg7.ck) v(xg7.xdiv.s0p) v(xg7.xdiv.s0n) v(xg7.xdiv.s1p) v(xg7.xdiv.s1n) v(xg7.xdiv.s2p) v(xg7.xdiv.s2n) v(xl7lo1p.gate) v(xl7lo2p.gate) v(xl7lo3p.gate) v(xl7lo1n.gate) v(xl7lo2n.gate) v(xl7lo3n.gate)
echo "fck = $clock" > recovery_params.txt
echo "vdd = $supply" >> recovery_params.txt
echo "threshold = $switch_level" >> recovery_params.txt
echo "copies = 8" >> recovery_params.txt
let release_value = release
echo "release = $&release_value" >> recovery_params.txt
echo "switch_threshold_v = $switch_level"
rusage all
.endc
.end
