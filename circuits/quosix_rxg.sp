* QUOSIX receiver with its LO generator: one differential 3 fLO clock in place of six LO phases
.subckt quosix_rxg vdd vss rfp rfn ckp ckn en iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n

xlogen vdd vss ckp ckn en lo1p lo2p lo3p lo1n lo2n lo3n quosix_logen

* slicer to driver, estimated
xwl1p lo1p vss cparasitic c=20f
xwl2p lo2p vss cparasitic c=20f
xwl3p lo3p vss cparasitic c=20f
xwl1n lo1n vss cparasitic c=20f
xwl2n lo2n vss cparasitic c=20f
xwl3n lo3n vss cparasitic c=20f

xrx vdd vss rfp rfn lo1p lo2p lo3p lo1n lo2n lo3n iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n quosix_rx
.ends quosix_rxg
