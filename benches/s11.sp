QUOSIX s11: input reflection with the LO running, tone at fLO + 20 MHz
.param flo=1e9
* tone 20 MHz above fLO, so that it and its image at fLO - 20 MHz fall on bins of a 50 ns window
.param frf={flo+20e6}
.param vhalf=4.472m
.param fblk=1e9 vblk=0
.include $ROOT/benches/fixture_rx.inc
.include $ROOT/benches/lo_run.inc
* KLU for the transients only, because it breaks .noise
.option klu
.csparam flo={flo}
.csparam frf={frf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let tstep = 1/(40*flo)
let tstart = 50n
let tstop = 100n
echo "ftone = $&frf" > s11_params.txt
echo "tstart = $&tstart" >> s11_params.txt
echo "tstop = $&tstop" >> s11_params.txt
save v(rfp) v(rfn) i(vsense)
tran $&tstep 100n 0 $&tstep
wrdata s11_wave.txt v(rfp) v(rfn) i(vsense)
.endc
.end
