QUOSIX receive with the LO generator: HR3 and supply power from one 3 fLO clock
.param flo=1e9
.param frf={flo+10e6}
* -40 dBm available from 2 x 50 ohm: 8.94 mV peak differential EMF
.param vhalf=4.472m
.param fblk=1e9 vblk=0
.include $ROOT/benches/fixture_rxg.inc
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
* the reference's transient settings (benches/receive.sp)
let tstep = 1/(100*flo)
let tstep3 = 5e-12
echo "flo = $&flo" > receive_params.txt
echo "vdd = $&vddnom" >> receive_params.txt
echo "vsource = $&vhalf" >> receive_params.txt
set nodes = ( v(rfp) v(rfn) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(xrx.xrx.vap) v(xrx.xrx.van) v(xrx.xrx.vbp) v(xrx.xrx.vbn) v(xrx.xrx.vcp) v(xrx.xrx.vcn) i(vdd) )
save $nodes

* tone at fLO + 10 MHz
tran $&tstep 140n 0 $&tstep
wrdata receive_fund.txt $nodes

* tone at 3 fLO + 10 MHz, same available power
let f3 = 3*flo+10e6
let vneg = -vhalf
alter @vsp[sin] = [ 0 $&vhalf $&f3 ]
alter @vsn[sin] = [ 0 $&vneg $&f3 ]
tran $&tstep3 140n 0 $&tstep3
wrdata receive_third.txt $nodes
.endc
.end
