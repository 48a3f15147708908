QUOSIX LO slicer and driver switch timing, 50 copies with the clock at 4.5 GHz

.include $ROOT/circuits/quosix_mixer.sp

.param fck=4.5e9 tedge=30p select_delay=50p tstart=100p vchannel=0.25 vsense=5m
.csparam fck={fck}
.csparam tedge={tedge}
.csparam select_delay={select_delay}
.csparam tstart={tstart}
.csparam vchannel={vchannel}
.option method=gear reltol=1e-4

* one phase: slicer, driver, four switches and the gate wire
* The slicer has its own supply so that its power reads apart from the driver's. Each switch
* has its drain 5 mV above its source, so the drain current shows when its channel conducts
* without swinging the channel.
.subckt slicer_copy vdd vslice clock select slice gate drain cm
xslicer vslice 0 clock select slice quosix_slicer
* slicer to driver, estimated as in quosix_rxg
xlink slice 0 cparasitic c=20f
xdriver vdd 0 slice gate quosix_lodrv
xswitches drain drain cm cm gate gate 0 quosix_mixer
* the core's extracted LO line (111 fF) and the driver's 30 fF stub to the core
xwire gate 0 cparasitic c=141f
.ends slicer_copy

vsupply vdd 0 {vdd}
vslice vslice 0 {vdd}
vcm cm 0 {vchannel}
vsense drain 0 {vchannel+vsense}

* clock and select line
* Both edges are linear ramps of tedge/0.8, so tedge is the 10 to 90 percent time. The clock
* starts low and rises at tstart, so its falls open the pulses. The select line rises
* select_delay after the clock rise ahead of the opening fall and falls select_delay after
* the closing rise, both times between 50 percent points.
vclock clock 0 pulse(0 {vdd} {tstart} {tedge/0.8} {tedge/0.8} {0.5/fck-tedge/0.8} {1/fck})
vselect select 0 pulse(0 {vdd} {tstart+select_delay} {tedge/0.8} {tedge/0.8} {1/fck-tedge/0.8} {3/fck})

* nominal switch for the threshold current, same size as in the mixer quad
xreference drain gref cm 0 sg13_lv_nmos w=56u l=0.13u ng=8 mm_ok=0
vgref gref 0 {vdd}

xc1 vdd vslice clock select s1 g1 drain cm slicer_copy
xc2 vdd vslice clock select s2 g2 drain cm slicer_copy
xc3 vdd vslice clock select s3 g3 drain cm slicer_copy
xc4 vdd vslice clock select s4 g4 drain cm slicer_copy
xc5 vdd vslice clock select s5 g5 drain cm slicer_copy
xc6 vdd vslice clock select s6 g6 drain cm slicer_copy
xc7 vdd vslice clock select s7 g7 drain cm slicer_copy
xc8 vdd vslice clock select s8 g8 drain cm slicer_copy
xc9 vdd vslice clock select s9 g9 drain cm slicer_copy
xc10 vdd vslice clock select s10 g10 drain cm slicer_copy
xc11 vdd vslice clock select s11 g11 drain cm slicer_copy
xc12 vdd vslice clock select s12 g12 drain cm slicer_copy
xc13 vdd vslice clock select s13 g13 drain cm slicer_copy
xc14 vdd vslice clock select s14 g14 drain cm slicer_copy
xc15 vdd vslice clock select s15 g15 drain cm slicer_copy
xc16 vdd vslice clock select s16 g16 drain cm slicer_copy
xc17 vdd vslice clock select s17 g17 drain cm slicer_copy
xc18 vdd vslice clock select s18 g18 drain cm slicer_copy
xc19 vdd vslice clock select s19 g19 drain cm slicer_copy
xc20 vdd vslice clock select s20 g20 drain cm slicer_copy
xc21 vdd vslice clock select s21 g21 drain cm slicer_copy
xc22 vdd vslice clock select s22 g22 drain cm slicer_copy
xc23 vdd vslice clock select s23 g23 drain cm slicer_copy
xc24 vdd vslice clock select s24 g24 drain cm slicer_copy
xc25 vdd vslice clock select s25 g25 drain cm slicer_copy
xc26 vdd vslice clock select s26 g26 drain cm slicer_copy
xc27 vdd vslice clock select s27 g27 drain cm slicer_copy
xc28 vdd vslice clock select s28 g28 drain cm slicer_copy
xc29 vdd vslice clock select s29 g29 drain cm slicer_copy
xc30 vdd vslice clock select s30 g30 drain cm slicer_copy
xc31 vdd vslice clock select s31 g31 drain cm slicer_copy
xc32 vdd vslice clock select s32 g32 drain cm slicer_copy
xc33 vdd vslice clock select s33 g33 drain cm slicer_copy
xc34 vdd vslice clock select s34 g34 drain cm slicer_copy
xc35 vdd vslice clock select s35 g35 drain cm slicer_copy
xc36 vdd vslice clock select s36 g36 drain cm slicer_copy
xc37 vdd vslice clock select s37 g37 drain cm slicer_copy
xc38 vdd vslice clock select s38 g38 drain cm slicer_copy
xc39 vdd vslice clock select s39 g39 drain cm slicer_copy
xc40 vdd vslice clock select s40 g40 drain cm slicer_copy
xc41 vdd vslice clock select s41 g41 drain cm slicer_copy
xc42 vdd vslice clock select s42 g42 drain cm slicer_copy
xc43 vdd vslice clock select s43 g43 drain cm slicer_copy
xc44 vdd vslice clock select s44 g44 drain cm slicer_copy
xc45 vdd vslice clock select s45 g45 drain cm slicer_copy
xc46 vdd vslice clock select s46 g46 drain cm slicer_copy
xc47 vdd vslice clock select s47 g47 drain cm slicer_copy
xc48 vdd vslice clock select s48 g48 drain cm slicer_copy
xc49 vdd vslice clock select s49 g49 drain cm slicer_copy
xc50 vdd vslice clock select s50 g50 drain cm slicer_copy

.control
set num_threads=1
let copies = 50
let period = 1/fck
let ramp = tedge/0.8
let tstop = tstart + 5.5*period

* threshold current of the nominal switch
* We time each switch by its own drain current crossing what the nominal switch carries at
* its threshold, so the switches' own mismatch and the corner's threshold both count, which a
* fixed gate voltage would miss at fast or hot corners.
* PSP's vth does not move with the gate, so one operating point finds it and a second one
* the current at it.
op
let gate_threshold = @n.xreference.nsg13_lv_nmos[vth]
let vgate = vchannel + gate_threshold
alter vgref = $&vgate
* the gate at the switch's own threshold, also the level for the time above
set gate_level = "$&vgate"
op
let gate_threshold = @n.xreference.nsg13_lv_nmos[vth]
let current = @n.xreference.nsg13_lv_nmos[ids]
set switch_vth = "$&gate_threshold"
set threshold = "$&current"

* run
save v(clock) v(select) i(vsupply) i(vslice) i(vclock) i(vselect)
let k = 1
while k <= copies
  save v(s$&k) v(g$&k)
  foreach switch xp1 xp2 xn1 xn2
    save @n.xc{$&k}.xswitches.{$switch}.nsg13_lv_nmos[ids]
  end
  let k = k + 1
end
tran 0.2p $&tstop 0 0.5p

* edges of the second pulse
* The clock falls at tstart + (n + 1/2)/fck, and the pulses open at n = 0 and 3. The first
* pulse settles the chain, the second one is measured.
let vhalf = vecmax(v(clock))/2
let vlow = vhalf*0.2
let vhigh = vhalf*1.8
* the slicer output is timed 20 to 80 percent, because it may stop short of 90 percent
let slice_low = vhalf*0.4
let slice_high = vhalf*1.6
let open_mid = tstart + 3.5*period + ramp/2
let close_mid = open_mid + period/2
let peak_to = close_mid + period/2
let from = tstart + 2*period
let to = from + 3*period
let select_from = tstart + 3*period + select_delay
let select_to = select_from + period
let rise_delay = vector(copies)
let fall_delay = vector(copies)
let rise_time = vector(copies)
let fall_time = vector(copies)
let slice_rise_delay = vector(copies)
let slice_fall_delay = vector(copies)
let slice_rise_time = vector(copies)
let slice_fall_time = vector(copies)
let above = vector(copies)
let peak = vector(copies)
let switch_on = vector(4*copies)
let switch_off = vector(4*copies)
* A switch whose drain current never crosses the threshold keeps the -1 set before its
* measure, and the deck then stops with an error before any figure is printed.
let untimed = 0
let k = 0
while k < copies
  let n = k + 1
  set gate = v(g$&n)
  set slice = v(s$&n)
  meas tran edge when $slice=$&vhalf rise=2
  let slice_rise_delay[k] = edge - open_mid
  meas tran edge when $slice=$&vhalf fall=2
  let slice_fall_delay[k] = edge - close_mid
  meas tran edge trig $slice val=$&slice_low rise=2 targ $slice val=$&slice_high rise=2
  let slice_rise_time[k] = edge
  meas tran edge trig $slice val=$&slice_high fall=2 targ $slice val=$&slice_low fall=2
  let slice_fall_time[k] = edge
  meas tran edge when $gate=$&vhalf rise=2
  let rise_delay[k] = edge - open_mid
  meas tran edge when $gate=$&vhalf fall=2
  let fall_delay[k] = edge - close_mid
  meas tran edge trig $gate val=$&vlow rise=2 targ $gate val=$&vhigh rise=2
  let rise_time[k] = edge
  meas tran edge trig $gate val=$&vhigh fall=2 targ $gate val=$&vlow fall=2
  let fall_time[k] = edge
  meas tran edge trig $gate val=$gate_level rise=2 targ $gate val=$gate_level fall=2
  let above[k] = edge
  meas tran edge max $gate from=$&open_mid to=$&peak_to
  let peak[k] = edge
  let index = 4*k
  foreach switch xp1 xp2 xn1 xn2
    let drain_current = @n.xc{$&n}.xswitches.{$switch}.nsg13_lv_nmos[ids]
    let switch_on_at = -1
    let switch_off_at = -1
    meas tran switch_on_at when drain_current=$threshold rise=2
    meas tran switch_off_at when drain_current=$threshold fall=2
    let switch_on[index] = switch_on_at
    let switch_off[index] = switch_off_at
    if switch_on_at < 0 | switch_off_at < 0
      let untimed = untimed + 1
    end
    let index = index + 1
  end
  let k = k + 1
end
echo "untimed_switches = $&untimed"
if untimed > 0
  echo "slicer: $&untimed switches never crossed their threshold"
  quit 1
end

* supplies and clock charge over one LO period
* The clock source has no resistance, so what it delivers while high is the charge that the
* clock buffer would put into the clock-side gates, Miller charge included.
meas tran supply avg i(vsupply) from=$&from to=$&to
meas tran slice_supply avg i(vslice) from=$&from to=$&to
let clock_charge = 0
let cycle = 0
while cycle < 3
  let high_from = from + cycle*period
  let high_to = high_from + period/2
  meas tran charge integ i(vclock) from=$&high_from to=$&high_to
  let clock_charge = clock_charge - charge
  let cycle = cycle + 1
end
meas tran select_charge integ i(vselect) from=$&select_from to=$&select_to

* every switch's instants from the 50% points of its clock edges, for the receiver model
echo "" > slicer_edges.txt
let k = 0
while k < 4*copies
  let t_on = switch_on[k] - open_mid
  let t_off = switch_off[k] - close_mid
  echo "$&k $&t_on $&t_off" >> slicer_edges.txt
  let k = k + 1
end

* paths
* A mixer path is the pair of switches of one quad on one gate net (xp1 with xp2, xn1 with
* xn2). Its differential current is the sum of the pair's, so we time it by the mean of the
* pair's instants, and the sigmas are taken over the 100 paths.
let path_on = vector(2*copies)
let path_off = vector(2*copies)
let k = 0
while k < 2*copies
  let path_on[k] = (switch_on[2*k] + switch_on[2*k+1])/2
  let path_off[k] = (switch_off[2*k] + switch_off[2*k+1])/2
  let k = k + 1
end

* gap between phases, with copy k+1 standing in for the phase after copy k
* Each LNA node sees one switch turn off and one of the next phase turn on, so the gap is
* taken switch by switch. The next phase opens on the edge that closes this one.
let next_on = vector(4*copies)
let k = 0
while k < 4*(copies - 1)
  let next_on[k] = switch_on[k+4]
  let k = k + 1
end
let k = 0
while k < 4
  let next_on[4*(copies-1)+k] = switch_on[k]
  let k = k + 1
end
let gap = next_on + period/2 - switch_off

* figures
let slice_delay_rise_ps = mean(slice_rise_delay)*1e12
let slice_delay_fall_ps = mean(slice_fall_delay)*1e12
let slice_rise_ps = mean(slice_rise_time)*1e12
let slice_fall_ps = mean(slice_fall_time)*1e12
let slice_skew_rise_ps = stddev(slice_rise_delay)*1e12
let slice_skew_fall_ps = stddev(slice_fall_delay)*1e12
let delay_rise_ps = mean(rise_delay)*1e12
let delay_fall_ps = mean(fall_delay)*1e12
let rise_ps = mean(rise_time)*1e12
let fall_ps = mean(fall_time)*1e12
let skew_rise_ps = stddev(rise_delay)*1e12
let skew_fall_ps = stddev(fall_delay)*1e12
let turnoff_sigma_ps = stddev(path_off)*1e12
let turnon_sigma_ps = stddev(path_on)*1e12
let gap_mean_ps = mean(gap)*1e12
let gap_min_ps = vecmin(gap)*1e12
let gap_4sigma_ps = (mean(gap) - 4*stddev(gap))*1e12
let amplitude_v = vecmin(peak)
let time_above_ps = vecmin(above)*1e12
let supply_ma = -supply/copies*1e3
let slice_supply_ma = -slice_supply/copies*1e3
let supply_v = vecmax(v(clock))
let slice_power_uw = slice_supply_ma*supply_v*1e3
let clock_cap_ff = clock_charge/(3*copies*supply_v)*1e15
let clock_power_uw = clock_cap_ff*1e-15*supply_v*supply_v*fck*1e6
let select_cap_ff = -select_charge/(copies*supply_v)*1e15
echo "switch_vth_v = $switch_vth"
echo "above_level_v = $gate_level"
echo "slice_delay_rise_ps = $&slice_delay_rise_ps"
echo "slice_delay_fall_ps = $&slice_delay_fall_ps"
echo "slice_rise_ps = $&slice_rise_ps"
echo "slice_fall_ps = $&slice_fall_ps"
echo "slice_skew_rise_ps = $&slice_skew_rise_ps"
echo "slice_skew_fall_ps = $&slice_skew_fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "turnoff_sigma_ps = $&turnoff_sigma_ps"
echo "turnon_sigma_ps = $&turnon_sigma_ps"
echo "gap_mean_ps = $&gap_mean_ps"
echo "gap_min_ps = $&gap_min_ps"
echo "gap_4sigma_ps = $&gap_4sigma_ps"
echo "amplitude_v = $&amplitude_v"
echo "time_above_ps = $&time_above_ps"
echo "supply_ma = $&supply_ma"
echo "slice_supply_ma = $&slice_supply_ma"
echo "slice_power_uw = $&slice_power_uw"
echo "clock_cap_ff = $&clock_cap_ff"
echo "clock_power_uw = $&clock_power_uw"
echo "select_cap_ff = $&select_cap_ff"
.endc
.end
