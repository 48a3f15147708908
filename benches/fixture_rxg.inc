* QUOSIX receiver with its LO generator in its testbench: supply, RF source, the 3 fLO clock, loads
* The including deck sets flo, frf, vhalf (tone), fblk and vblk (blocker).
.include $ROOT/circuits/quosix_core.sp
.include $ROOT/circuits/quosix_bb1.sp
.include $ROOT/circuits/quosix_sum.sp
.include $ROOT/circuits/quosix_rx.sp
.include $ROOT/circuits/quosix_logen.sp
.include $ROOT/circuits/quosix_rxg.sp
.include $ROOT/benches/receiver_ports.inc

* clock at 3 fLO from 2 x 50 ohm, 200 mV peak per side (the least that the pins take), 25 ps edges
.param tck={1/(3*flo)}
vckp sckp 0 pulse(-0.2 0.2 0 25p 25p {tck/2-25p} {tck})
vckn sckn 0 pulse(0.2 -0.2 0 25p 25p {tck/2-25p} {tck})
rckp sckp ckp 50
rckn sckn ckn 50
ven en 0 {vdd}

xrx vdd 0 rfp rfn ckp ckn en iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n quosix_rxg
