QUOSIX LO generator divider count at 3 fLO

.include $ROOT/circuits/quosix_logen.sp
.include $ROOT/benches/logen_load.inc

.param fck=4.5e9 vpeak=0.2 tedge=25p
.csparam fck={fck}
.csparam supply_v={vdd}

* the generator on its own supply, so its power includes the charge of the drivers' inputs
vsupply vddg 0 {vdd}
vload vdd 0 {vdd}
ven en 0 {vdd}
* The trapezoids start from 0 V, their mean, so the AC-coupled clock buffer starts centred
* on its trip points. From a pulse that starts at one level the buffer needs about 2 ns
* before ck follows.
vclkp srcp 0 pwl(0 0 {tedge/2} {vpeak} {0.5/fck-tedge/2} {vpeak} {0.5/fck+tedge/2} {-vpeak} {1/fck-tedge/2} {-vpeak} {1/fck} 0) r=0
vclkn srcn 0 pwl(0 0 {tedge/2} {-vpeak} {0.5/fck-tedge/2} {-vpeak} {0.5/fck+tedge/2} {vpeak} {1/fck-tedge/2} {vpeak} {1/fck} 0) r=0
rclkp srcp ckp 50
rclkn srcn ckn 50

* the generator starts from the operating point, with no initial condition
xlogen vddg 0 ckp ckn en lo1p lo2p lo3p lo1n lo2n lo3n quosix_logen
xlo1p vdd 0 lo1p logen_load
xlo2p vdd 0 lo2p logen_load
xlo3p vdd 0 lo3p logen_load
xlo1n vdd 0 lo1n logen_load
xlo2n vdd 0 lo2n logen_load
xlo3n vdd 0 lo3n logen_load

.control
set num_threads=1

* four LO periods to settle, then 30 judged and one spare
let settle = 12/fck
let tstop = 105/fck
save v(xlogen.ck) v(xlogen.m0) v(xlogen.s0) v(xlogen.m1) v(xlogen.s1) v(xlogen.m2) v(xlogen.s2)
save v(xlo1p.gate) v(xlo2p.gate) v(xlo3p.gate) v(xlo1n.gate) v(xlo2n.gate) v(xlo3n.gate) i(vsupply)
tran 1p $&tstop 0 4p

set wr_singlescale
set wr_vecnames
wrdata divider.txt v(xlogen.ck) v(xlogen.m0) v(xlogen.s0) v(xlogen.m1) v(xlogen.s1) v(xlogen.m2) v(xlogen.s2) v(xlo1p.gate) v(xlo2p.gate) v(xlo3p.gate) v(xlo1n.gate) v(xlo2n.gate) v(xlo3n.gate)
echo "fck = $&fck" > divider_params.txt
echo "vdd = $&supply_v" >> divider_params.txt
echo "settle = $&settle" >> divider_params.txt

* generator power over the judged periods
let supply = -1
meas tran supply avg i(vsupply) from=$&settle to=$&tstop
if supply = -1
  echo "divider: no supply current"
  quit 1
end
let generator_mw = -supply*supply_v*1e3
echo "generator_mw = $&generator_mw"
rusage all
.endc
.end
