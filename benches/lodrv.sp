QUOSIX LO driver skew and edges, 50 copies at fLO = 1.5 GHz

.param flo=1.5e9 tedge=25p tstart=100p
.csparam flo={flo}
.csparam tstart={tstart}
.option method=gear reltol=1e-4

* one phase: 50 ohm source, driver, four switch gates and the gate wire
.subckt lodrv_copy vdd src gate cm
rsource src in 50
xdriver vdd 0 in gate quosix_lodrv
xswitches cm cm cm cm gate gate 0 quosix_mixer
xwire gate 0 cparasitic c=100f
.ends lodrv_copy

vsupply vdd 0 {vdd}
vcm cm 0 0.25
vlo src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {1/(6*flo)-tedge} {1/flo})

xc1 vdd src g1 cm lodrv_copy
xc2 vdd src g2 cm lodrv_copy
xc3 vdd src g3 cm lodrv_copy
xc4 vdd src g4 cm lodrv_copy
xc5 vdd src g5 cm lodrv_copy
xc6 vdd src g6 cm lodrv_copy
xc7 vdd src g7 cm lodrv_copy
xc8 vdd src g8 cm lodrv_copy
xc9 vdd src g9 cm lodrv_copy
xc10 vdd src g10 cm lodrv_copy
xc11 vdd src g11 cm lodrv_copy
xc12 vdd src g12 cm lodrv_copy
xc13 vdd src g13 cm lodrv_copy
xc14 vdd src g14 cm lodrv_copy
xc15 vdd src g15 cm lodrv_copy
xc16 vdd src g16 cm lodrv_copy
xc17 vdd src g17 cm lodrv_copy
xc18 vdd src g18 cm lodrv_copy
xc19 vdd src g19 cm lodrv_copy
xc20 vdd src g20 cm lodrv_copy
xc21 vdd src g21 cm lodrv_copy
xc22 vdd src g22 cm lodrv_copy
xc23 vdd src g23 cm lodrv_copy
xc24 vdd src g24 cm lodrv_copy
xc25 vdd src g25 cm lodrv_copy
xc26 vdd src g26 cm lodrv_copy
xc27 vdd src g27 cm lodrv_copy
xc28 vdd src g28 cm lodrv_copy
xc29 vdd src g29 cm lodrv_copy
xc30 vdd src g30 cm lodrv_copy
xc31 vdd src g31 cm lodrv_copy
xc32 vdd src g32 cm lodrv_copy
xc33 vdd src g33 cm lodrv_copy
xc34 vdd src g34 cm lodrv_copy
xc35 vdd src g35 cm lodrv_copy
xc36 vdd src g36 cm lodrv_copy
xc37 vdd src g37 cm lodrv_copy
xc38 vdd src g38 cm lodrv_copy
xc39 vdd src g39 cm lodrv_copy
xc40 vdd src g40 cm lodrv_copy
xc41 vdd src g41 cm lodrv_copy
xc42 vdd src g42 cm lodrv_copy
xc43 vdd src g43 cm lodrv_copy
xc44 vdd src g44 cm lodrv_copy
xc45 vdd src g45 cm lodrv_copy
xc46 vdd src g46 cm lodrv_copy
xc47 vdd src g47 cm lodrv_copy
xc48 vdd src g48 cm lodrv_copy
xc49 vdd src g49 cm lodrv_copy
xc50 vdd src g50 cm lodrv_copy

.control
set num_threads=1
let copies = 50
let period = 1/flo
let tstop = tstart + 2*period

* run
save v(src) i(vsupply)
let k = 1
while k <= copies
  save v(g$&k)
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
let turn_on = vector(copies)
let turn_off = vector(copies)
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
* 0.9 V is Vth + 0.25 V with the ss_cold Vth of 0.65 V, held fixed at every corner
  meas tran edge trig $gate val=0.9 rise=2 targ $gate val=0.9 fall=2
  let above[k] = edge
  meas tran edge max $gate from=$&from to=$&to
  let peak[k] = edge
* a switch with its channel at 0.25 V starts to conduct near a gate of 0.75 V
  meas tran edge when $gate=0.75 rise=2
  let turn_on[k] = edge
  meas tran edge when $gate=0.75 fall=2
  let turn_off[k] = edge
  let k = k + 1
end
meas tran supply avg i(vsupply) from=$&from to=$&from+$&period

* gap between phases, with copy k+1 standing in for the phase after copy k
let next_on = turn_on
let k = 0
while k < copies - 1
  let next_on[k] = turn_on[k+1]
  let k = k + 1
end
let next_on[copies-1] = turn_on[0]
let gap = vecmin(next_on + period/6 - turn_off)

* figures
let phase_delay = (rise_delay + fall_delay)/2
let delay_rise_ps = mean(rise_delay)*1e12
let delay_fall_ps = mean(fall_delay)*1e12
let rise_ps = mean(rise_time)*1e12
let fall_ps = mean(fall_time)*1e12
let skew_rise_ps = stddev(rise_delay)*1e12
let skew_fall_ps = stddev(fall_delay)*1e12
let skew_phase_ps = stddev(phase_delay)*1e12
let amplitude_v = vecmin(peak)
let time_above_ps = vecmin(above)*1e12
let gap_ps = gap*1e12
let supply_ma = -supply/copies*1e3
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_phase_ps = $&skew_phase_ps"
echo "amplitude_v = $&amplitude_v"
echo "time_above_ps = $&time_above_ps"
echo "gap_ps = $&gap_ps"
echo "supply_ma = $&supply_ma"
.endc
.end
