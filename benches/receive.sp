QUOSIX receive: conversion gain, HR3, output phases, supply power and LO input power
.param flo=1e9
.param frf={flo+10e6}
* -40 dBm available from 2 x 50 ohm: 8.94 mV peak differential EMF
.param vhalf=4.472m
.param fblk=1e9 vblk=0
.include $ROOT/benches/fixture_rx.inc
.include $ROOT/benches/lo_run.inc
* KLU for the transients only, because it breaks .noise
.option klu
.csparam flo={flo}
.csparam vddnom={vdd}
.csparam vhalf={vhalf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* Steps of at most a hundredth of the LO period hold the gain within 0.04 dB of gear at
* reltol 1e-4 (0.006 dB at tt, 0.033 dB at ss_cold and 1.5 GHz). The third-harmonic run takes steps of at most 5 ps, because its residue rests
* on the timing of every switch edge: with the steps left to the truncation error, a
* mismatch sample's HR3 moved by up to 8 dB.
let tstep = 1/(100*flo)
let tstep3 = 5e-12
echo "flo = $&flo" > receive_params.txt
echo "vdd = $&vddnom" >> receive_params.txt
echo "vsource = $&vhalf" >> receive_params.txt
* the LO sources' voltages and currents, for the power that they deliver to the drivers' inputs
save v(rfp) v(rfn) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xrx.vap) v(xrx.van) v(xrx.vbp) v(xrx.vbn) v(xrx.vcp) v(xrx.vcn) i(vdd) v(s1p) v(s2p) v(s3p) v(s1n) v(s2n) v(s3n) i(vlo1p) i(vlo2p) i(vlo3p) i(vlo1n) i(vlo2n) i(vlo3n)

* tone at fLO + 10 MHz
tran $&tstep 140n 0 $&tstep
wrdata receive_fund.txt v(rfp) v(rfn) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xrx.vap) v(xrx.van) v(xrx.vbp) v(xrx.vbn) v(xrx.vcp) v(xrx.vcn) i(vdd) v(s1p) v(s2p) v(s3p) v(s1n) v(s2n) v(s3n) i(vlo1p) i(vlo2p) i(vlo3p) i(vlo1n) i(vlo2n) i(vlo3n)

* tone at 3 fLO + 10 MHz, same available power
let f3 = 3*flo+10e6
let vneg = -vhalf
alter @vsp[sin] = [ 0 $&vhalf $&f3 ]
alter @vsn[sin] = [ 0 $&vneg $&f3 ]
tran $&tstep3 140n 0 $&tstep3
wrdata receive_third.txt v(rfp) v(rfn) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xrx.vap) v(xrx.van) v(xrx.vbp) v(xrx.vbn) v(xrx.vcp) v(xrx.vcn) i(vdd)
.endc
.end
