QUOSIX LO driver switch timing, 50 copies at fLO = 1.5 GHz

.include $ROOT/circuits/quosix_mixer.sp

.param flo=1.5e9 tedge=25p tstart=100p vchannel=0.25 vsense=5m
.csparam flo={flo}
.csparam tstart={tstart}
.csparam vchannel={vchannel}
.csparam tedge={tedge}
.option method=gear reltol=1e-4

* one phase: 50 ohm source, driver, four switches and the gate wire
* Each switch has its drain 5 mV above its source, so the drain current shows when its
* channel conducts without swinging the channel.
.subckt lodrv_copy vdd src gate drain cm
rsource src in 50
xdriver vdd 0 in gate quosix_lodrv
xswitches drain drain cm cm gate gate 0 quosix_mixer
* the core's extracted LO line (111 fF) and the driver's 30 fF stub to the core
xwire gate 0 cparasitic c=141f
.ends lodrv_copy

vsupply vdd 0 {vdd}
vcm cm 0 {vchannel}
vsense drain 0 {vchannel+vsense}
vlo src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {1/(6*flo)-tedge} {1/flo})

* nominal switch for the threshold current, same size as in the mixer quad
xreference drain gref cm 0 sg13_lv_nmos w=56u l=0.13u ng=8 mm_ok=0
vgref gref 0 {vdd}

xc1 vdd src g1 drain cm lodrv_copy
xc2 vdd src g2 drain cm lodrv_copy
xc3 vdd src g3 drain cm lodrv_copy
xc4 vdd src g4 drain cm lodrv_copy
xc5 vdd src g5 drain cm lodrv_copy
xc6 vdd src g6 drain cm lodrv_copy
xc7 vdd src g7 drain cm lodrv_copy
xc8 vdd src g8 drain cm lodrv_copy
xc9 vdd src g9 drain cm lodrv_copy
xc10 vdd src g10 drain cm lodrv_copy
xc11 vdd src g11 drain cm lodrv_copy
xc12 vdd src g12 drain cm lodrv_copy
xc13 vdd src g13 drain cm lodrv_copy
xc14 vdd src g14 drain cm lodrv_copy
xc15 vdd src g15 drain cm lodrv_copy
xc16 vdd src g16 drain cm lodrv_copy
xc17 vdd src g17 drain cm lodrv_copy
xc18 vdd src g18 drain cm lodrv_copy
xc19 vdd src g19 drain cm lodrv_copy
xc20 vdd src g20 drain cm lodrv_copy
xc21 vdd src g21 drain cm lodrv_copy
xc22 vdd src g22 drain cm lodrv_copy
xc23 vdd src g23 drain cm lodrv_copy
xc24 vdd src g24 drain cm lodrv_copy
xc25 vdd src g25 drain cm lodrv_copy
xc26 vdd src g26 drain cm lodrv_copy
xc27 vdd src g27 drain cm lodrv_copy
xc28 vdd src g28 drain cm lodrv_copy
xc29 vdd src g29 drain cm lodrv_copy
xc30 vdd src g30 drain cm lodrv_copy
xc31 vdd src g31 drain cm lodrv_copy
xc32 vdd src g32 drain cm lodrv_copy
xc33 vdd src g33 drain cm lodrv_copy
xc34 vdd src g34 drain cm lodrv_copy
xc35 vdd src g35 drain cm lodrv_copy
xc36 vdd src g36 drain cm lodrv_copy
xc37 vdd src g37 drain cm lodrv_copy
xc38 vdd src g38 drain cm lodrv_copy
xc39 vdd src g39 drain cm lodrv_copy
xc40 vdd src g40 drain cm lodrv_copy
xc41 vdd src g41 drain cm lodrv_copy
xc42 vdd src g42 drain cm lodrv_copy
xc43 vdd src g43 drain cm lodrv_copy
xc44 vdd src g44 drain cm lodrv_copy
xc45 vdd src g45 drain cm lodrv_copy
xc46 vdd src g46 drain cm lodrv_copy
xc47 vdd src g47 drain cm lodrv_copy
xc48 vdd src g48 drain cm lodrv_copy
xc49 vdd src g49 drain cm lodrv_copy
xc50 vdd src g50 drain cm lodrv_copy

.control
set num_threads=1
let copies = 50
let period = 1/flo
let tstop = tstart + 2*period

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
save v(src) i(vsupply)
let k = 1
while k <= copies
  save v(g$&k)
  foreach switch xp1 xp2 xn1 xn2
    save @n.xc{$&k}.xswitches.{$switch}.nsg13_lv_nmos[ids]
  end
  let k = k + 1
end
tran 0.2p $&tstop 0 0.5p

* the second pulse is measured, the first one settles the chain
let vhalf = vecmax(v(src))/2
let vlow = vhalf*0.2
let vhigh = vhalf*1.8
let from = tstart + period
let to = from + period/3
let rise_delay = vector(copies)
let fall_delay = vector(copies)
let rise_time = vector(copies)
let fall_time = vector(copies)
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
  meas tran edge trig v(src) val=$&vhalf rise=2 targ $gate val=$&vhalf rise=2
  let rise_delay[k] = edge
  meas tran edge trig v(src) val=$&vhalf fall=2 targ $gate val=$&vhalf fall=2
  let fall_delay[k] = edge
  meas tran edge trig $gate val=$&vlow rise=2 targ $gate val=$&vhigh rise=2
  let rise_time[k] = edge
  meas tran edge trig $gate val=$&vhigh fall=2 targ $gate val=$&vlow fall=2
  let fall_time[k] = edge
  meas tran edge trig $gate val=$gate_level rise=2 targ $gate val=$gate_level fall=2
  let above[k] = edge
  meas tran edge max $gate from=$&from to=$&to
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
  echo "lodrv: $&untimed switches never crossed their threshold"
  quit 1
end
meas tran supply avg i(vsupply) from=$&from to=$&from+$&period

* every switch's instants from the 50% points of its LO pulse, for the receiver model
let rise_mid = tstart + period + tedge/2
let fall_mid = rise_mid + period/6
echo "" > lodrv_edges.txt
let k = 0
while k < 4*copies
  let t_on = switch_on[k] - rise_mid
  let t_off = switch_off[k] - fall_mid
  echo "$&k $&t_on $&t_off" >> lodrv_edges.txt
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
* taken switch by switch.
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
let gap = next_on + period/6 - switch_off

* figures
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
echo "switch_vth_v = $switch_vth"
echo "above_level_v = $gate_level"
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
.endc
.end
