QUOSIX startup: common-mode error of every loop after power-up, with the LO idle
.include $ROOT/circuits/quosix_core.sp
.include $ROOT/circuits/quosix_bb1.sp
.include $ROOT/circuits/quosix_sum.sp
.include $ROOT/circuits/quosix_rx.sp

* supply from v0 to vdd over 1 us, iref from ti0 to ti1, OTA outputs starting at vic
.param v0=0 ti0=0 ti1=1u vic=0
.csparam vddnom={vdd}
vdd vdd 0 pwl(0 {v0} 1u {vdd})
iref vdd iref pwl(0 0 {ti0} 0 {ti1} 50u)

* RF pins on the 2 x 50 ohm source, DC blocked, at zero signal. The LNA pair needs this
* source impedance: with the pins left open it can swing between two states at ff_cold.
rsp rfp sp1 50
rsn rfn sn1 50
csp sp1 0 1n
csn sn1 0 1n

* LO inputs low
vlo lo 0 0
rlo1p lo lo1p 50
rlo2p lo lo2p 50
rlo3p lo lo3p 50
rlo1n lo lo1n 50
rlo2n lo lo2n 50
rlo3n lo lo3n 50
itap 0 trim_ap 0
itan 0 trim_an 0
itbp 0 trim_bp 0
itbn 0 trim_bn 0
itcp 0 trim_cp 0
itcn 0 trim_cn 0

xrx vdd 0 rfp rfn lo1p lo2p lo3p lo1n lo2n lo3n iref
+ trim_ap trim_an trim_bp trim_bn trim_cp trim_cn
+ out1p out1n out2p out2n out3p out3n quosix_rx
cl1p out1p 0 2p
cl1n out1n 0 2p
cl2p out2p 0 2p
cl2n out2n 0 2p
cl3p out3p 0 2p
cl3n out3n 0 2p

* every OTA output, for the run that starts them at the supply
.ic v(xrx.vap)={vic} v(xrx.van)={vic} v(xrx.vbp)={vic} v(xrx.vbn)={vic} v(xrx.vcp)={vic} v(xrx.vcn)={vic}
+ v(out1p)={vic} v(out1n)={vic} v(out2p)={vic} v(out2n)={vic} v(out3p)={vic} v(out3n)={vic}

.control
set num_threads=1
* the core is extracted and flat: net drainp of LNA xlna1 is xlna1_drainp
save v(xrx.ref025) v(xrx.ref06) v(xrx.xcore.xlna1_drainp) v(xrx.xcore.xlna1_drainn) v(xrx.xcore.xlna2_drainp) v(xrx.xcore.xlna2_drainn) v(xrx.vap) v(xrx.van) v(xrx.vbp) v(xrx.vbn) v(xrx.vcp) v(xrx.vcn) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)

* loop error at the last time point: LNA output CM against ref06, BB1 and SUM against ref025
define cmerr(p, n, r) abs((p[length(p)-1] + n[length(n)-1]) / 2 - r[length(r)-1])
let worst = 0
let errs = vector(8)

* 1: supply and iref ramp together over 1 us, 2 us to settle
* 2: iref arrives 1 us after the supply, 2 us to settle
* 3: supply up, every OTA output starting at the supply, 2 us to settle
foreach run 1 2 3
  if $run = 2
    alterparam ti0=2u
    alterparam ti1=2.1u
    reset
    let tstop = 4.1u
  else
    let tstop = 3u
  end
  if $run = 3
    alterparam v0=$&vddnom
    alterparam vic=$&vddnom
    alterparam ti0=0
    alterparam ti1=1n
    reset
    let tstop = 2u
  end
  tran 2n $&tstop
  let errs[0] = cmerr(v(xrx.xcore.xlna1_drainp), v(xrx.xcore.xlna1_drainn), v(xrx.ref06))
  let errs[1] = cmerr(v(xrx.xcore.xlna2_drainp), v(xrx.xcore.xlna2_drainn), v(xrx.ref06))
  let errs[2] = cmerr(v(xrx.vap), v(xrx.van), v(xrx.ref025))
  let errs[3] = cmerr(v(xrx.vbp), v(xrx.vbn), v(xrx.ref025))
  let errs[4] = cmerr(v(xrx.vcp), v(xrx.vcn), v(xrx.ref025))
  let errs[5] = cmerr(v(out1p), v(out1n), v(xrx.ref025))
  let errs[6] = cmerr(v(out2p), v(out2n), v(xrx.ref025))
  let errs[7] = cmerr(v(out3p), v(out3n), v(xrx.ref025))
  let this = vecmax(errs)
  echo "cm_error_run$run = $&this"
  if this > worst
    let worst = this
  end
end
echo "cm_error_v = $&worst"
.endc
.end
