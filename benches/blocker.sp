QUOSIX blocker: desensitisation of a -60 dBm tone by a -20 dBm blocker at 3fLO + 40 MHz
.param flo=1e9
.param frf={flo+10e6}
* -60 dBm tone and -20 dBm blocker available from 2 x 50 ohm
.param vhalf=0.4472m
.param fblk={3*flo+40e6}
.param vblk=0
.include $ROOT/benches/fixture_rx.inc
.include $ROOT/benches/lo_run.inc
* KLU for the transients only, because it breaks .noise
.option klu
.csparam flo={flo}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* steps of at most a hundredth of the LO period, as in the receive bench's tone run
let tstep = 1/(100*flo)
echo "flo = $&flo" > blocker_params.txt
save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)

tran $&tstep 140n 0 $&tstep
wrdata blocker_clean.txt v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)

let fblk = 3*flo+40e6
let vblk = 44.72m
let vblkneg = -vblk
alter @vbp[sin] = [ 0 $&vblk $&fblk ]
alter @vbn[sin] = [ 0 $&vblkneg $&fblk ]
tran $&tstep 140n 0 $&tstep
wrdata blocker_blocked.txt v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
.endc
.end
