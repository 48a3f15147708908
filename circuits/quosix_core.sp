* QUOSIX core: two LNAs and six passive mixers on the six-phase map
.subckt quosix_core vdd vss rfp rfn g1p g2p g3p g1n g2n g3n bap ban bbp bbn bcp bcn
+ ref025 ref06 ibcs ibfd

* Bias diodes shared by the two LNAs, drawn between their interleaved CS stripes, so that
* neither their mismatch nor that of the bias block's currents tells one LNA from the other
* (one diode for each LNA set 2.2% of the pair's gain sigma at 3 fLO through its threshold).
xmcsbias ibcs ibcs vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 ; 100 uA, the CS stages' finger width and density
xmfdbiasa ibfd ibfd vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; 50 uA in two halves, one each side of xmcsbias
xmfdbiasb ibfd ibfd vdd vdd sg13_lv_pmos w=40u l=2u ng=4 ; the feeds' diode, same L and finger width as the feeds

* LNAs in parallel on the RF pins
xlna1 vdd vss rfp rfn l1p l1n ref025 ref06 ibcs ibfd quosix_lna
xlna2 vdd vss rfp rfn l2p l2n ref025 ref06 ibcs ibfd quosix_lna

* phase map: each BB1 takes LNA 1 on one phase pair and LNA 2 on the next
xmx_a1 l1p l1n bap ban g1p g1n vss quosix_mixer
xmx_a2 l2p l2n bap ban g2p g2n vss quosix_mixer
xmx_b1 l1p l1n bbp bbn g2p g2n vss quosix_mixer
xmx_b2 l2p l2n bbp bbn g3p g3n vss quosix_mixer
xmx_c1 l1p l1n bcp bcn g3p g3n vss quosix_mixer
* lo1n leads here, so mx_c2 runs on the reversed first pair
xmx_c2 l2p l2n bcp bcn g1n g1p vss quosix_mixer
.ends quosix_core
