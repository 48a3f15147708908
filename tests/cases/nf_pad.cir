* Matched 3 dB T pads in 50 ohm, one per side of a 2 x 50 ohm source, into noiseless loads
* series arms 50 (K - 1) / (K + 1) and shunt arm 100 K / (K^2 - 1), K = sqrt(2)
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac -1
rsp sp inp 50
rsn sn inn 50
r1p inp midp 8.578644
r2p midp 0 141.42136
r3p midp outp 8.578644
r1n inn midn 8.578644
r2n midn 0 141.42136
r3n midn outn 8.578644
rlp outp 0 50 noisy=0
rln outn 0 50 noisy=0
