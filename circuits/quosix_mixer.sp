* QUOSIX double-balanced passive NMOS mixer quad
.subckt quosix_mixer rfp rfn bbp bbn lop lon vss
xp1 rfp lop bbp vss sg13_lv_nmos w=56u l=0.13u ng=8 ; 18 ohm at tt, 32 ohm at ss_cold, 66 fF gate
xp2 rfn lop bbn vss sg13_lv_nmos w=56u l=0.13u ng=8 ; 18 ohm at tt, 32 ohm at ss_cold, 66 fF gate
xn1 rfp lon bbn vss sg13_lv_nmos w=56u l=0.13u ng=8 ; 18 ohm at tt, 32 ohm at ss_cold, 66 fF gate
xn2 rfn lon bbp vss sg13_lv_nmos w=56u l=0.13u ng=8 ; 18 ohm at tt, 32 ohm at ss_cold, 66 fF gate
* end dummies, every terminal on vss
xdl vss vss vss vss sg13_lv_nmos w=14u l=0.13u ng=2
xdr vss vss vss vss sg13_lv_nmos w=14u l=0.13u ng=2
.ends quosix_mixer
