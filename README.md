# QUOSIX

QUOSIX is the receive front end of a multi-band transceiver, delivered as hard IP in IHP
SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It rejects the third LO harmonic without
trim by two-stage six-phase harmonic rejection. Two identical LNAs drive six passive
mixers on six non-overlapping one-sixth-duty LO phases, so each of the three first
baseband stages sees an effective one-third-duty LO, which has no third harmonic. Three
summing amplifiers then form (VA-VC)/2, (VA+VB)/2 and (VB+VC)/2, which cancels what LNA
gain mismatch leaves of the third harmonic in the first stage. The ADC is off-chip.

```
            +-------+   mixers a1 b1 c1   +-----+ va  +-----+
 rfp,rfn -->| LNA 1 |==Cc==/ /==+-------->| BB1 A|---->| SUM |--> out1  (VA-VC)/2
        |   +-------+          |  +------>+-----+  +->| 1,2 |--> out2  (VA+VB)/2
        |   +-------+          |  |       +-----+ vb | 3   |--> out3  (VB+VC)/2
        +-->| LNA 2 |==Cc==/ /=+--+------>| BB1 B|---->|     |
            +-------+   mixers a2 b2 c2   +-----+    |     |
                                          +-----+ vc |     |
 lo1p..lo3n -->[ 6 LO drivers ]--gates    | BB1 C|---->+-----+
 iref -->[ bias ]--> currents, 0.25 V and 0.6 V references
```

## Results

Every figure below comes from one `make test` (`.ci/run` in a fresh clone of commit
cda9c85, with `HOME` empty), which runs `signoff run` on `signoff/core.toml` and on
`signoff/quosix.toml`. The core ended SIGNOFF PASS, and the receiver SIGNOFF OPEN with every
row met and one planted fault's entry open, as listed in `signoff/pending` (see below).
That commit drew the LNA output buses 5 um apart and a substrate tie strip along each mixer
quad (`doc/layout.rst`). The LNA bias repair of commit 3474141 (design review cases 21 to
23, `doc/failures.rst`) added rows op_margin, cg_current and hr3_stage1_model, and since
commit e074f59 the nf bench takes the source's noise at 290 K at every corner, as a noise
figure is defined. The datasheet (`doc/datasheet.rst`) gives every row with its source
and the command that repeats it, and the main curves. The receiver's rows simulate the drawn core as extracted (C only,
`make extract`) and the other blocks as schematic with estimated wire loads, at the four
corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, -40 C), with wcs or bcs resistors and capacitors at the slow and
fast corners. signoff labels these figures "schematic", because not every block is drawn.
Rows at fLO = 1 GHz unless stated.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| function_tt: HR3, nominal devices | at least 40 dB | 113.8 dB | tt | extracted core |
| function: HR3, nominal devices | at least 40 dB | 113.0 dB | ss_hot (113.8 to 118.7 dB elsewhere) | extracted core |
| hr3: HR3, two fixed-seed mismatch samples | at least 40 dB | 55.8 dB | ss_hot, sample 2 (56.4 to 64.1 dB elsewhere) | extracted core |
| hr3_model: HR3 at the 1st percentile of 1,000 drawn receivers, 0.5 to 1.5 GHz | at least 40 dB | 47.2 dB (95% bounds 46.1 to 47.6) | ss_hot, 1.5 GHz (47.5 to 49.5 dB elsewhere) | model on block Monte Carlo runs (extracted core) |
| gain: conversion gain, RF pins to summing outputs | at least 25 dB | 27.4 dB | ss_hot | extracted core |
| nf: DSB noise figure at 4 MHz | at most 9 dB | 6.57 dB | ss_hot (4.89 to 5.77 dB elsewhere) | estimate from .noise, extracted core |
| blocker: desensitisation | at most 1 dB | 0.02 dB | ss_cold | extracted core |
| power, with the LO drivers | at most 44 mW | 35.7 mW (the LO sources deliver another 4.2 mW to the drivers' inputs) | tt | extracted core |
| agreement: model gain against the transistor receiver, 0.5, 1 and 1.5 GHz | at most 1 dB | 0.57 dB | tt, 1.5 GHz (0.16 and 0.42 dB) | model and extracted core |
| s11 (stretch), 0.5, 1 and 1.5 GHz | at most -10 dB | -8.2 dB, missed at 1.5 GHz at every corner | ss_hot, 1.5 GHz | extracted core |
| nf_typ (stretch) | at most 7 dB | 5.77 dB | tt | estimate from .noise, extracted core |
| pm_bb1_dm | at least 45 deg | 79.8 deg | ff_cold | extracted core |
| pm_bb1_cm | at least 45 deg | 76.5 deg | ff_cold | extracted core |
| pm_sum_dm | at least 45 deg | 59.4 deg | ff_cold | extracted core |
| pm_sum_cm | at least 45 deg | 73.1 deg | ff_cold | extracted core |
| pm_lna_cm | at least 45 deg | 59.8 deg | ff_cold | extracted core |
| gm_lna: Ca/Cb loop gain margin | at least 6 dB | 22.2 dB | ff_cold | extracted core |
| startup: CM error 2 us after a 1 us ramp | at most 20 mV | 2.9 mV | ss_hot | extracted core |
| startup_iref_late (own row) | at most 20 mV | 2.9 mV | ss_hot | extracted core |
| startup_outputs_high (own row) | at most 20 mV | 2.9 mV | ss_hot | extracted core |
| phase_map (own row): departure from the plan's phase map | at most 0.1 path | 0.0055 | ss_cold | extracted core |
| lodrv_turnoff (own row): switch turn-off sigma, 1.5 GHz | at most 0.3 ps | 0.256 ps | ss_cold, sample 1 | schematic driver, extracted LO line load |
| lodrv_gap (own row): gap to the next phase less four sigma, 1.5 GHz | at least 0 ps | 2.30 ps | ff_cold, sample 2 | schematic driver, extracted LO line load |
| op_margin (own row): smallest Vds - Vdsat of every LNA, OTA and bias MOS, LO low | at least 50 mV | 54.7 mV (xmncs, the CS reference's mirror) | ss_hot (70.5 to 109.5 mV elsewhere) | extracted core |
| cg_current (own row): common-gate current against 400 uA, LO low | at most 10% | 7.3% (371 uA) | ss_cold (379, 401 and 424 uA at ss_hot, tt, ff_cold) | extracted core |
| hr3_stage1_model (own row): first-stage HR3 at the 1st percentile, 0.5 to 1.5 GHz | at least 30 dB | 36.1 dB | ff_cold (37.0 to 38.3 dB elsewhere) | model on block Monte Carlo runs (extracted core) |
| gm_a (`signoff/core.toml`): core into BB1 A, lo1p high | at least 10.1 mS | 17.0 mS | ss_hot | extracted core |

The two samples of row hr3 at each corner are samples, not a margin: they land near the
middle of the mismatch population, and row hr3_model judges the population. Its worst
figure is at 1.5 GHz at every corner, set by the LO drivers' turn-off timing (0.22 to
0.28 ps per path). The LNA pair's gain mismatch at 3fLO of 0.63 to 1.13% (2.9 to 4.0%
before the bias repair) leaves the first stage at 36.1 to 38.3 dB at the 1st percentile (25
to 29 dB before), and the summing stage cancels it; with each LNA device written as one
instance in place of its two stripe groups it reads 1.69% and 32.9 dB at ff_cold (design
review case 21). Against 20
transistor receivers of its own (`make montecarlo`: receive samples on the extracted core
run with the target's commands on 61fd5b8, model runs on fd0765e, both before the LNA bias
repair and not rerun since), the model's median lies
inside the transistors' interval at tt and 1 GHz (59.4 dB against 59.9 dB) and 1.8 dB under
it, on the safe side, at ss_cold and 1.5 GHz (55.5 dB against 57.7 dB). With one LO pulse
edge moved it misses the 1 dB asked (`make modelcheck` on fd0765e, extracted core against
the model, before the bias repair). Both stand in `signoff/pending`, and `doc/model.rst` gives the model, its error
budget and both checks. Under the other side of the stripe-group rule, with every driver
device as one instance, the model reads hr3_model of 41.7 to 43.2 dB (`make stripes` on
3474141, model on the extracted core and the schematic driver).

The nominal HR3 reads 113 to 119 dB at every corner. At that level it shows the
integration rather than the circuit (gear reads it lower at tt), but it is clear of the
rows by far, and the mismatch samples read within 0.1 dB of gear. CPU time below gives the
gear figures and those of the commit before.

Other figures of the same runs: gain 29.7 dB at tt (27.4 to 31.5 dB over the corners),
first-stage HR3 (at the BB1 outputs) 40.4 to 52.2 dB, output phase error at most 0.51
degrees, supply power 43.6 mW at ff_cold (the power row is at tt), power that the six LO
sources deliver to the drivers' inputs (C V^2 f of those inputs, which an on-chip LO
generator would pay from vdd) 4.22 mW at tt, 3.11 to 3.15 mW at the slow corners and
5.51 mW at ff_cold at 1 GHz, s11 of -13.5, -11.1 and -9.0 dB at 0.5, 1 and 1.5 GHz at tt,
and the noise factor at tt split as source 1.03, LNA common-source
inverters 1.73, common-gate devices 0.29, DC returns 0.17, switches 0.08 and baseband stages
0.46. The operating point (`op` bench) puts the common-gate current at 371 to 424 uA and the
smallest saturation margins at 54.7 mV in the bias block (xmncs, ss_hot), 63.5 mV in the
OTAs (BB1 A's input device, ss_hot) and 70.5 mV in the LNAs (a CMFB tail, ss_cold), each
device named in the bench's log. The core alone (`signoff/core.toml`) passes DRC and LVS and
reads gm_a of 17.0 to 24.0 mS.

The same run plants three faults, one of them in two entries. The patch
`tests/faults/mixer_wrong_phase.patch` moves mixer mx_b1 onto the third LO phase pair in the
schematic and the drawn core alike, and row phase_map fails with it.
`tests/faults/lodrv_one_instance.patch` writes the LO driver's first-stage PMOS as one
instance with m=8 at L = 0.13 um, so its eight stripe groups share one length draw: the
turn-off sigma grows to about 0.6 ps, and row lodrv_turnoff fails with it. Row hr3_model
falls by 6 to 8 dB with it but stays over its limit (40.6 dB at tt and 40.3 dB at ss_hot
with the model as fixed, where the first model read 39.2 and 38.9 dB), so that entry stands
in `signoff/pending` as a listed miss. `tests/faults/core_wrong_phase_gate.patch` straps one
switch gate of mixer b1 to the neighbouring phase's LO line in the layout alone, and LVS
fails on the core. The open items are listed in `signoff/pending`, which `make test`
prints.

The LO drivers (row commands, `signoff sim signoff/quosix.toml lodrv --corner ss_cold
--samples 2`, schematic drivers on the extracted LO line load) reach the full rail, stay
for 86 ps of the 111 ps slot above 0.77 V, the gate voltage at which the switch reaches its
threshold at ss_cold, and keep the turn-off sigma per mixer path at 0.24 to 0.26 ps there, against the
plan's budget of 0.3 ps. The first-cut driver read 0.78 ps in the same bench. At the
crossed corners (`doc/corners.rst`) the turn-off sigma is at most 0.29 ps and the
four-sigma gap at least 0.9 ps.

## Commands

```
make          # the receive bench at tt, nominal devices, on the extracted core: gain, HR3, phases and power
make test     # pytest, then the core's layout and extraction, signoff run on every configuration, signoff/pending
make layout   # the core's GDS (build/layout/quosix_core.gds) from layout/core.py
make extract  # the core extracted by Magic (C only), its stripes merged for the receiver's benches
make routes   # the route resistance of every mixer path, from the drawn geometry
make corners  # every block's shortest bench at the crossed corners (benches/crossed.toml), outside CI
make cputime  # CPU seconds per whole-receiver transient; BEFORE=DIR runs an older tree beside it (see below)
make datasheet   # the datasheet's plots and tables in doc/, from the runs of make test and make stripes
make modelcheck  # the model against the transistors with one LO pulse edge moved (doc/model.rst)
make montecarlo  # the model's population against 20 transistor receivers at two points (doc/model.rst)
make stripes     # the model bench with every LO driver device as one instance (doc/model.rst)
make logen-corners  # the LO generator variant's receive_g bench at the corners that CI leaves out (doc/logen.rst)
```

`.ci/run` installs what the project uses and runs `make test`. The project needs the
sign-off tool `signoff` on the PATH, with ngspice 45, KLayout, Magic, netgen and the
ihp-sg13g2 kit under `PDK_ROOT`. `make test` runs `signoff run` on `signoff/core.toml` (the
drawn core: DRC, LVS, extraction, its own row and the layout fault) and on
`signoff/quosix.toml` (the receiver), and on `signoff/logen.toml` (the LO generator
variant), all three at once, and the last line of each is its verdict. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`
with its reason, and `make test` passes on it and prints that list. SIGNOFF FAIL or ERROR
fails `make test`.

## Ports of quosix_rx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| rfp, rfn | input | differential RF, 100 ohm differential source, pins at about 0.25 V; the pins must see the source impedance (the LNA pair is not designed for an open input) |
| lo1p lo2p lo3p lo1n lo2n lo3n | input | six-phase clock at fLO, one-sixth duty, in this time order, rail to rail |
| iref | input | 50 uA reference current sunk from vdd into the IP |
| trim_ap trim_an trim_bp trim_bn trim_cp trim_cn | input | offset-trim currents into the first baseband virtual grounds, static, zero for every figure |
| out1p/n, out2p/n, out3p/n | output | (VA-VC)/2, (VA+VB)/2, (VB+VC)/2, 0.25 V common mode, out2 and out3 leading out1 by 60 and 120 degrees for a tone above fLO |

## Blocks

Each block is a hand-written SPICE subcircuit in `circuits/`, on the kit's sg13_lv MOS,
rppd and cap_cmim. The core is drawn (see Layout below) and simulated as extracted. The
blocks that are not drawn yet carry estimated wire loads (`cparasitic`), among them 30 fF
on each LO gate net for the stub from its driver to the core.

| Cell | Contents |
|---|---|
| quosix_lna | common-gate NMOS with its source on the RF pin (0.4 mA from a replica, 640 ohm DC return), inverter common-source stage cross-driven from the other pin, CMFB on the NMOS sink bias, Ca/Cb divider on the CG gates, 10 pF DC blocks, bias feeds at L = 2 um from the core's feed diode |
| quosix_mixer | double-balanced quad of 56/0.13 um NMOS switches, 18 ohm at tt, with a shorted dummy at each end |
| quosix_lodrv | two inverters to the gates of four switches: 68 um NMOS and 208 um PMOS (L = 0.2 um, eight separate stripe groups, so that their length draws average), then 80 um NMOS in two groups and 130 um PMOS in four, 15 MOS instances |
| quosix_ota | fully differential two-stage OTA, PMOS input, self-biased first-stage loads, five-transistor CMFB that also pulls the outputs down, 17 MOS devices |
| quosix_bias | mirrors from iref (the LNA pair's CS reference of 100 uA and feed reference of 50 uA, the OTAs' currents), and the 0.25 V and 0.6 V references |
| quosix_core | two LNAs, the bias diodes that they share (CS reference, feed diode), and six mixers on the phase map, drawn |
| quosix_bb1 | OTA with RF 2.59 kohm, CF 6.15 pF, and 14.7 pF across its inputs |
| quosix_sum | OTA with 20 kohm inputs and a 10 kohm feedback (0.34 pF across it) |
| quosix_rx | the receiver |

The phase map is that of the plan: BB1 A takes LNA 1 on lo1 and LNA 2 on lo2, BB1 B takes
LNA 1 on lo2 and LNA 2 on lo3, and BB1 C takes LNA 1 on lo3 and LNA 2 on lo1 reversed.

The kit draws one gate-length offset of 2 nm sigma per MOS instance, whatever its width or
finger count, while its threshold and mobility terms scale with the area. The simulated
mismatch of a wide device therefore depends on how many instances it is written as, and
the receiver's own Monte Carlo and the model's block benches share that rule, because they
simulate the same netlists. We write a device whose length mismatch sets a row as one
instance per drawn stripe group. These are the LO driver's first-stage PMOS, which sets the
switch turn-off (eight groups of 26 um at L = 0.2 um), and its second stage (NMOS in two
groups of 40 um, PMOS in four of 32.5 um), which sets the turn-on and the gap between
phases. The LNAs' common-gate, common-source and sink devices, whose length mismatch sets
the LNA pair's gain mismatch at 3fLO and so row hr3_stage1_model, are each drawn as two
stripe groups interleaved with the other LNA's, and written as one instance per group; the
extraction merges a transistor's stripes, and `make extract` writes the merged device as
the schematic's instances again (`quosix/extracted.py`). Every other device is one instance,
which overstates its length mismatch; among them are the switches, whose stripes the
extraction merges into one device each. `make stripes` gives hr3_model with each driver
device written as one instance, and `doc/model.rst` gives both figures; the LNA pair's
figures with each LNA device as one instance are in `doc/design_review.rst` (case 21).

## The LO generator variant (quosix_rxg)

quosix_rxg is quosix_rx with its LO generator ahead of the six LO drivers: one differential
clock at 3fLO at the pins in place of six phases whose edges no board could hold. A
current-mode divide-by-three selects which clock half each phase takes, and six slicers
gate the clock with those select lines into today's drivers, so every boundary between
adjacent phases sits on one clock edge. Its rows are the project's own, in
`signoff/logen.toml`, and `doc/logen.rst` describes the design, its timing and power, and
the corner runs. The reference receiver and its locked rows are unchanged.

```
 ckp,ckn (3 fLO) -->[ ckbuf ]-- ck, ckb ------------->[ 6 slicers ]--> lo1p..lo3n -->[ quosix_rx ]--> out1..out3
                         `---- dckp, dckn -->[ div3 ]--> 6 select lines --^
 en ---------------------------------------------^  (low: every select line low, every switch off)
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), shared by the receiver and the generator |
| rfp, rfn | input | as in quosix_rx |
| ckp, ckn | input | differential clock at 3fLO (1.5 to 4.5 GHz), AC-coupled inside, at least 200 mV peak per side from 50 ohm per side |
| en | input | static, rail to rail; low holds every select line low |
| iref, trim_ap ... trim_cn | input | as in quosix_rx |
| out1p/n, out2p/n, out3p/n | output | as in quosix_rx |

Its first cut counts and slices in order at tt with the clock at 3 GHz, and misses its
function, power and band; every row not met stands in `signoff/pending` with its figure.
Figures from `signoff sim signoff/logen.toml BENCH --corner C` on this tree's cells
(schematic, with the extracted core where the bench holds it):

| Row (signoff/logen.toml) | Limit | Figure | Corner |
|---|---|---|---|
| function_g: HR3 of quosix_rxg, nominal | at least 40 dB | 25.8 dB, not met | tt |
| power_g: supply power with the generator | at most 44 mW | 68.9 mW, not met (generator 34.2 mW) | tt, fLO = 1 GHz |
| slicer_turnoff | at most 0.3 ps | no switch timed, not met | ss_cold, 4.5 GHz |
| slicer_gap | at least 0 | 16.1 ps (1.5 GHz), 20.4 ps (4.5 GHz) | ff_cold |
| divider_top | 0 pulse errors | the clock buffer does not follow the pins, not met | ss_cold, ss_hot, 4.5 GHz |
| divider_bottom | 0 pulse errors | 184, not met | ff_cold, 1.5 GHz |
| recovery_periods | at most 2 periods | 2 at ff_cold, not measured at tt and ss | every corner, 3 GHz |
| recovery_overlap | at most 0 | 156 ps at ff_cold, not met | every corner, 3 GHz |
| hr3_model_g: model on the slicer chain's timing | at least 40 dB | 43.7 dB at tt, 52.4 dB at ff_cold, not measured at ss | every corner |

## Layout

The core (two LNAs and six mixer quads, 552 x 367 um) is drawn by `layout/core.py` with the
kit's PCells: the two LNAs' common-gate, common-source and sink devices, Ca and Cb
interleaved in common centroid, each mixer quad in common centroid with end dummies, the
six LO lines of equal length between vss shields, and matched wide routes from the LNA
outputs to the mixers and on to the BB1 ports. The script stops on a miss of two rules of
the kit's layout rules that it checks itself, the space beside wide TopMetal2 (TM2.bR) and
the reach of substrate ties (LU.b), and `tests/test_layout.py` plants a miss of each.
`doc/layout.rst` gives the floor plan and the extracted LO line capacitances and route
resistances. No GDS or extraction is committed.

## Benches

Benches are in `benches/` and run through `signoff`, which supplies the models of each
corner, the mismatch draws and the cells. The receiver's testbench (`fixture_rx.inc`) feeds
the RF pins from 2 x 50 ohm through a DC block and the LO inputs through 50 ohm, and loads
each summing output with 2 pF per side. The transient benches drive the LO inputs with
25 ps pulses (`lo_run.inc`) and solve with KLU; the static ones hold them at DC
(`lo_static.inc`). Every simulation uses damped trapezoidal integration (xmu 0.45) at
reltol 1e-3. `benches/receiver.toml` describes the cells and benches once for
`signoff/quosix.toml` and the crossed corners of `benches/crossed.toml`.

| Bench | What it does |
|---|---|
| receive | two 140 ns transients at -40 dBm (tone at fLO+10 MHz, then at 3fLO+10 MHz); each baseband tone fitted over 40 to 140 ns and the RF pins' tone by a single-bin DFT over the same window (`quosix/measure.py`, see CPU time): gain from the RF pins, HR3 and first-stage HR3 (worst output), phase error, supply power, and the power that the six LO sources deliver into the drivers' inputs (at the LO pins, behind their 50 ohm) |
| blocker | -60 dBm tone at fLO+10 MHz without and with a -20 dBm blocker at 3fLO+40 MHz, two 140 ns transients measured as in receive |
| s11 | 100 ns with the LO running, tone at fLO+20 MHz, impedance over 50 to 100 ns |
| stability | every loop by Tian's method on a probed copy of the netlist, all phases low and lo1p high, every instance (`quosix/stability.py`) |
| startup | LO idle: supply and iref ramped together, iref 1 us late, and every OTA output starting at vdd |
| nf | noise figure estimate from .noise with a static LO, folded with the effective LO's Fourier coefficients, the RF source resistors held at 290 K (`quosix/nf.py`) |
| lodrv | 50 LO driver copies with their own mismatch draws, each on four switches and the core's LO line, at 1.5 GHz: every switch timed by its own drain current at the corner's threshold (channel at 0.25 V), turn-off and turn-on sigma per mixer path, gap to the next phase (mean, mean less four sigma), edges, gate amplitude, time above the gate voltage at which the nominal switch reaches its threshold; a switch that never crosses its threshold stops the deck |
| op | (`quosix/oppoint.py`) the receiver's operating point with every LO phase low: the smallest Vds - Vdsat (the PSP model's vsat) over every MOS of the LNAs, OTAs and bias block with that device's name in its log (switches and LO drivers aside), and the current of each common-gate device against its design value of 400 uA |
| phases | the receiver with each LO phase held high in turn, AC at 1 GHz: the signal at each BB1 input against the plan's phase map, as the worst departure in units of one path |
| model | the receiver model (`quosix/model.py`, `doc/model.rst`) on block Monte Carlo decks at the corner, with the kit's mismatch sections: the LO driver bench's 50 drivers (each switch's turn-on and turn-off), 20 extracted cores with their BB1 stages (every mixer path's current per RF volt at fLO and 3fLO, one phase held high at a time, and the LNA loop impedance at both), one core with nominal devices, 20 BB1 and SUM copies, and the per-path deck (the core with its six drivers and an ammeter on every switch, at 1.5 GHz: the window share, turn-on weight and own gain, and how a path's own error splits with the next path); 1,000 drawn receivers, HR3 of the worst output at the 1st percentile at nine LO frequencies from 0.5 to 1.5 GHz, and the error budget |
| agreement | at the row's fLO, one whole-receiver transient as in receive (tone at fLO+10 MHz) against the model on nominal blocks of the same corner: the largest gain difference of the three outputs |
| edges | (no row, `make modelcheck`) the receiver with the lo2p pulse's start or end moved 5 ps, two transients with gear integration, against the model fed the switch instants of the same run: the residue that the moved edge adds to each BB1 stage and each output |
| receive_g | (`signoff/logen.toml`) the receive bench on quosix_rxg, the clock from 2 x 50 ohm at 200 mV peak per side with 25 ps edges: HR3, gain and supply power |
| slicer | (`signoff/logen.toml`) the lodrv bench with a slicer ahead of each of the 50 drivers, an ideal rail-to-rail clock (`fck`) with 30 ps edges and a select line 50 ps after the clock edge before the opening one: the same figures, timed from the clock edges, and the slicer's clock capacitance and power |
| divider | (`signoff/logen.toml`) quosix_logen from the clock pins into six drivers with their gate lines and quads, started from the operating point: missing, extra or out-of-order pulses over 30 LO periods, select setup, generator power (`quosix/divider.py`) |
| recovery | (`signoff/logen.toml`) eight generators, each held in one of the ring's states until 2 ns and then released, clock at 3 GHz: clock periods to the one-hot cycle, and the longest time both phases of one quad conduct |
| model_g | (`signoff/logen.toml`) the model bench with the slicer bench's switch instants in place of the driver bench's |
| core | (`signoff/core.toml`) the extracted core alone with lo1p held high, loaded by the three BB1 stages and fed by the bias block: current into BB1 A per volt across the RF pins at 1 GHz |

The noise of a clocked circuit cannot be simulated in ngspice, whose devices are silent in
transient and which has no periodic noise analysis, so the noise figure is an estimate
from .noise and is labelled as one.

## CPU time

The plan aims at 30 minutes for a whole `make test` on 8 cores and bounds it at 60. The
whole-receiver transients of the receive, blocker and agreement benches set it. Each lasts
140 ns: 40 ns of settling and one period of the 10 MHz offset. Over that window each
baseband tone is fitted rather than read by a DFT (`measure.settled_tone`): the signal is
averaged over one LO period, which removes the LO and all its harmonics, and then solved by
least squares for a constant, the tone and its first five harmonics, and two decays with
time constants from 5 to 40 ns, keeping the pair that leaves the least residual. The decays
take up the tones' start-up transient, which falls with the 16 ns BB1 pole and which the
DFT of the earlier 200 ns runs had read as part of the third-harmonic tone
(`doc/failures.rst`, "Settling read as tone"). Every simulation uses damped trapezoidal
integration (xmu 0.45) at reltol 1e-3, and the transients solve with KLU. The tone runs
take steps of at most a hundredth of the LO period and the third-harmonic run steps of at
most 5 ps, because a mismatch sample's residue rests on the timing of every switch edge.

Side by side with the commit before this work (`make cputime BEFORE=DIR`, DIR a worktree of
38ef46f with its core extracted, both trees at once with other simulations on the machine,
CPU seconds per whole-receiver transient, nominal devices, extracted core):

| Case | 38ef46f: 200 ns, trapezoidal, DFT | this tree | Ratio |
|---|---|---|---|
| tt, fLO = 1 GHz | 524 | 368 | 0.70 |
| ss_cold, fLO = 1.5 GHz | 508 | 443 | 0.87 |

That misses the aim of 0.55, and the item stands in `signoff/pending`. Damped integration,
KLU and the 140 ns runs alone reached 0.50 and 0.65 in the same kind of run, but with the
steps left to the truncation error the mismatch samples read up to 8.2 dB away from gear;
the 5 ps steps of the third-harmonic run cost most of the saving back.

The accuracy was checked against gear integration at reltol 1e-4, run by hand on copies of
the decks that `signoff sim` wrote (the 140 ns decks with the steps left to the truncation
error, at most a fortieth of the LO period; at tt nominal the 200 ns deck, read over the
same window). The figures are the gain and HR3 of the worst output:

| Case | This tree: gain, HR3 | Gear at reltol 1e-4: gain, HR3 |
|---|---|---|
| tt, nominal | 29.685 dB, 113.8 dB | 29.691 dB, 91.9 dB |
| tt, sample 1 | 29.846 dB, 65.2 dB | 29.851 dB, 65.2 dB |
| tt, sample 2 | 29.726 dB, 58.8 dB | 29.731 dB, 58.9 dB |
| ss_cold, fLO = 1.5 GHz, nominal | 28.550 dB, 116.6 dB | 28.583 dB, 117.0 dB |

The gains agree within 0.033 dB, the samples' HR3 within 0.1 dB, and the nominal HR3 is
above 90 dB in both at tt. The figures of this tree come from `signoff sim
signoff/quosix.toml receive --corner tt --samples 2` and `--corner ss_cold --at flo=1.5e9`
on the tree of commit 64aa9cd, and so do the CPU times above. The sign-off run of f30067e
reads the nominal HR3 at tt 0.1 dB lower (row function_tt). Gear reads the nominal HR3 at
tt lower than the damped integration; at that level both are at their numerical floor, and
no row comes near it. The commit before read 53.2 dB there with plain trapezoidal
integration, and the worse of its two samples at tt read 50.9 dB through that floor.

The shared settings hold the other benches' figures: at the same corner and on the same
machine, the start-up bench reads the same three errors at ss_cold to 0.03 uV, the
stability and noise benches and the phase map (now on static LO sources) every figure at tt
to the printed digit, s11 at ss_hot and 1.5 GHz -8.169 dB against -8.165 dB, and the LO
driver bench 0.256 and 0.239 ps of turn-off sigma at ss_cold (0.256 ps before, worse
sample). Smooth LO sources without breakpoints and looser tolerances were tried and not
taken (`doc/failures.rst`).

| Run (`.ci/run`, fresh clone, `HOME` empty) | Wall time | CPU minutes |
|---|---|---|
| bb52666, before the model | 49 min 15 s | 348 |
| 5d0bd69, with the model (three other simulations on the machine for its first 22 minutes) | 64 min 47 s | 420 |
| 3cddebc, the same benches, machine to itself | 61 min 53 s | 433 |
| b7bac88, stability and noise from nodesets, machine to itself | 49 min 10 s | 354 |
| f30067e, damped 140 ns transients with the fitted tone, machine to itself | 35 min 37 s | 255 |
| 7df715f, the same benches (tests and documents changed), machine to itself | 41 min 39 s | 297 |
| bc5c8c7, the model with its per-path deck and the driver fault's second entry, machine to itself | 52 min 41 s | 324 |
| 5dce3ff, the same benches (a parameter renamed, a test added), machine to itself | 47 min 48 s | 308 |
| 3474141, the LNA bias repair with the operating-point bench, machine to itself | 51 min 7 s | 327 |
| c8241ba, the same benches (documents changed), machine to itself | 49 min 57 s | 320 |
| 5e8c6cb, with the LO generator's configuration run at once with the others, machine to itself | 71 min 58 s | 481 |

The runs of bc5c8c7 and 5dce3ff read every figure of both values.csv files the same. They
took 9% and 4% more CPU than the run of 7df715f, and 27% and 21% more than that of f30067e,
which read the same benches as 7df715f in 255 CPU minutes. The per-path deck adds four transients of
12 LO periods and two static runs (one in later commits, which take the other from the
nominal core) to every model bench, which the driver fault reruns at
every corner, the agreement bench runs three of those transients at each of its three
points, and the fault's second entry reruns the driver bench at ss_cold. The wall time grew
more than the CPU time, because the fault's model runs come last. The runs of f30067e and
7df715f read every figure of both values.csv files the same, and are still over the aim of
30 minutes, which stands with the transients in
`signoff/pending`. The run of 3cddebc went over the bound: its last row, the stability
bench at ff_cold, found each operating point by gmin stepping, and the stability and noise
benches now start every analysis from the first operating point's node voltages
(`.nodeset`), with the same figures.
The same receive, blocker and s11 runs took 287 CPU minutes in the run of b7bac88 and 343 in
that of 3cddebc, so the machine's speed moves by about 20% between runs of the same
commands.

## Packages

Python 3 with numpy and scipy for the benches' scripts and the model, matplotlib for the
datasheet's plots and pytest for the tests, from `requirements.txt`.
