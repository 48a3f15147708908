* QUOSIX LO generator: six LO phases from one 3 fLO clock
.subckt quosix_logen vdd vss ckp ckn en lo1p lo2p lo3p lo1n lo2n lo3n

xckbuf vdd vss ckp ckn ck ckb dckp dckn quosix_ckbuf
xdiv vdd vss dckp dckn en m0 s0 m1 s1 m2 s2 quosix_div3

* Each master output selects a ck-high pulse and each slave output a ck-low pulse, so
* every boundary between adjacent phases sits on one clock edge.
xslice1p vdd vss ckb m0 lo1p quosix_slicer
xslice2p vdd vss ck s0 lo2p quosix_slicer
xslice3p vdd vss ckb m1 lo3p quosix_slicer
xslice1n vdd vss ck s1 lo1n quosix_slicer
xslice2n vdd vss ckb m2 lo2n quosix_slicer
xslice3n vdd vss ck s2 lo3n quosix_slicer
.ends quosix_logen
