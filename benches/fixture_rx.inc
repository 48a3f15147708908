* QUOSIX receiver in its testbench: supply, RF source, six LO phases, loads
* The including deck sets flo, frf, vhalf (tone), fblk and vblk (blocker), and includes
* the LO sources.
.include $ROOT/circuits/quosix_core.sp
.include $ROOT/circuits/quosix_bb1.sp
.include $ROOT/circuits/quosix_sum.sp
.include $ROOT/circuits/quosix_rx.sp
.include $ROOT/benches/receiver_ports.inc

.param tlo={1/flo}

* LO phases through 50 ohm: the including deck adds the six sources from lo_run.inc or lo_static.inc
rlo1p s1p lo1p 50
rlo2p s2p lo2p 50
rlo3p s3p lo3p 50
rlo1n s1n lo1n 50
rlo2n s2n lo2n 50
rlo3n s3n lo3n 50

xrx vdd 0 rfp rfn lo1p lo2p lo3p lo1n lo2n lo3n iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n quosix_rx
