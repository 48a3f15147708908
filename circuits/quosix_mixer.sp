* QUOSIX double-balanced passive NMOS mixer quad
.subckt quosix_mixer rfp rfn bbp bbn lop lon vss
* 18 ohm at tt, 32 ohm at ss_cold (gate at vdd, channel at 0.25 V), 66 fF gate each
xp1 rfp lop bbp vss sg13_lv_nmos w=56u l=0.13u ng=8
xp2 rfn lop bbn vss sg13_lv_nmos w=56u l=0.13u ng=8
xn1 rfp lon bbn vss sg13_lv_nmos w=56u l=0.13u ng=8
xn2 rfn lon bbp vss sg13_lv_nmos w=56u l=0.13u ng=8
.ends quosix_mixer
