* a few devices of the core as the extractor writes it: flat, renumbered, nets x1/n as x1_n
.subckt quosix_core vdd vss rfp rfn g1p g2p g3p g1n g2n g3n bap ban bbp bbn bcp bcn ref025 ref06 ibcs ibfd
X0 xlna1_drainp xlna1_cgp rfp vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=80u l=0.13u ng=8
X1 rfn xlna2_cgn xlna2_drainn vss sg13_lv_nmos w=80u l=0.13u ng=8
X2 rfp vss vss rppd l=4.7u w=2u
X3 xlna1_drainp xlna1_csgp vdd vdd sg13_lv_pmos w=140u l=0.13u ng=50
X4 xlna1_drainn xlna1_sinkgn vss vss sg13_lv_nmos w=136u l=0.13u ng=40
X5 xlna1_cmc xlna1_mirror vss rppd l=117u w=0.5u
X6 xlna1_sinkbias xlna1_cmc vdd vdd sg13_lv_pmos w=8u l=0.5u
X7 xlna1_outp g2p bbp vss sg13_lv_nmos w=56u l=0.13u ng=8
X8 xlna1_drainp xlna1_cgp cap_cmim w=7u l=7u
C0 g1p vss 20.5f
C1 xlna1_cmc xlna1_drainp 0.1f
.ends
