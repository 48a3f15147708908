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

Every figure below comes from `signoff run signoff/quosix.toml`, or from
`signoff sim signoff/quosix.toml BENCH`, which runs the same deck at the same corners,
simulated on the schematic at the four corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with wcs or bcs resistors and
capacitors at the slow and fast corners. No layout is drawn yet, so rows that the
specification states for the extracted core (gain, s11) are judged on the schematic with
estimated wire loads. Rows at fLO = 1 GHz unless stated.

| Row | Limit | Worst | Corner | Source | Made by |
|---|---|---|---|---|---|
| function_tt: HR3, nominal devices | at least 40 dB | 80.9 dB | tt | schematic | `signoff run signoff/quosix.toml` |
| function: HR3, nominal devices | at least 40 dB | 80.3 dB | ss_cold | schematic | `signoff run signoff/quosix.toml` |
| hr3: HR3, two fixed-seed mismatch samples | at least 40 dB | 49.9 dB | ss_hot, sample 2 | schematic | `signoff run signoff/quosix.toml` |
| hr3_model: HR3 at the 1st percentile, 0.5 to 1.5 GHz | at least 40 dB | not built | | model, pending |  |
| gain: conversion gain, RF pins to summing outputs | at least 25 dB | 27.6 dB | ss_hot | schematic (row asks extracted core) | `signoff run signoff/quosix.toml` |
| nf: DSB noise figure at 4 MHz | at most 9 dB | 5.67 dB | ss_hot | estimate from .noise, schematic | `signoff sim signoff/quosix.toml nf` |
| blocker: desensitisation | at most 1 dB | 0.04 dB | ss_hot | schematic | `signoff run signoff/quosix.toml` |
| power, with the LO drivers | at most 44 mW | 34.9 mW | tt | schematic | `signoff run signoff/quosix.toml` |
| agreement: model against transistors | at most 1 dB | not built | | model, pending |  |
| s11 (stretch), 0.5, 1 and 1.5 GHz | at most -10 dB | -8.5 dB, missed | ss_hot, 1.5 GHz | schematic (row asks extracted core) | `signoff run signoff/quosix.toml` |
| nf_typ (stretch) | at most 7 dB | 5.58 dB | tt | estimate from .noise, schematic | `signoff sim signoff/quosix.toml nf` |
| pm_bb1_dm | at least 45 deg | 79.8 deg | ff_cold | schematic | `signoff run signoff/quosix.toml` |
| pm_bb1_cm | at least 45 deg | 76.4 deg | ff_cold | schematic | `signoff run signoff/quosix.toml` |
| pm_sum_dm | at least 45 deg | 59.4 deg | ff_cold | schematic | `signoff run signoff/quosix.toml` |
| pm_sum_cm | at least 45 deg | 72.9 deg | ff_cold | schematic | `signoff run signoff/quosix.toml` |
| pm_lna_cm | at least 45 deg | 68.9 deg | ff_cold | schematic | `signoff run signoff/quosix.toml` |
| gm_lna: Ca/Cb loop gain margin | at least 6 dB | 23.1 dB | ff_cold | schematic | `signoff run signoff/quosix.toml` |
| startup: CM error 2 us after a 1 us ramp | at most 20 mV | 6.5 mV | ss_cold | schematic | `signoff sim signoff/quosix.toml startup` |
| startup_iref_late (own row) | at most 20 mV | 6.5 mV | ss_cold | schematic | `signoff sim signoff/quosix.toml startup` |
| startup_outputs_high (own row) | at most 20 mV | 6.5 mV | ss_cold | schematic | `signoff sim signoff/quosix.toml startup` |

Other figures of the same runs: gain 29.8 dB at tt (27.6 to 31.7 dB over the corners),
first-stage HR3 (at the BB1 outputs) 41 to 49 dB, output phase error at most 0.73 degrees,
and the noise factor at tt split as source 1.03, LNA common-source inverters 1.65,
common-gate devices 0.27, DC returns 0.16, switches 0.05 and baseband stages 0.42.

The planted fault `tests/faults/mixer_wrong_phase.patch` moves mixer mx_b1 onto the third
LO phase pair, and the run fails row function_tt with it, as it must. The open items are
listed in `signoff/pending`, which `make test` prints.

The LO drivers (`signoff sim signoff/quosix.toml lodrv --corner ss_cold --samples 2`,
50 copies at 1.5 GHz) reach the full rail (1.16 V at ss_cold), stay above 0.9 V for 74 ps
of the 111 ps slot at ss_cold (69 ps at ss_hot), leave a gap of 3.2 ps or more between
adjacent phases, and draw 1.6 to 2.1 mA each at 1.5 GHz. Their phase skew sigma is 0.55 to
0.59 ps at ss_cold, over the plan's 0.25 ps budget (see `doc/failures.rst`).

## Commands

```
make          # the receiver at tt, nominal devices: gain, HR3, phases and power
make test     # pytest, then the core's layout and extraction, signoff run on every configuration, signoff/pending
make layout   # the core's GDS (build/layout/quosix_core.gds) from layout/core.py
make extract  # the core extracted by Magic (C only), its stripes merged for the receiver's benches
make routes   # the route resistance of every mixer path, from the drawn geometry
make corners  # every block's shortest bench at the crossed corners (benches/crossed.toml), outside CI
make cputime  # the CPU time of the whole-receiver transients (see below)
```

`.ci/run` installs what the project uses and runs `make test`. The project needs the
sign-off tool `signoff` on the PATH, with ngspice 45, KLayout, Magic, netgen and the
ihp-sg13g2 kit under `PDK_ROOT`. `make test` runs `signoff run` on `signoff/core.toml` (the
drawn core: DRC, LVS, extraction, its own row and the layout fault) and on
`signoff/quosix.toml` (the receiver), and the last line of each is its verdict. Only SIGNOFF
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
| quosix_lna | common-gate NMOS with its source on the RF pin (0.4 mA, 640 ohm DC return), inverter common-source stage cross-driven from the other pin, CMFB on the NMOS sink bias, Ca/Cb divider on the CG gates, 10 pF DC blocks, 5.1 mA at tt |
| quosix_mixer | double-balanced quad of 56/0.13 um NMOS switches, 18 ohm at tt, with a shorted dummy at each end |
| quosix_lodrv | two inverters to the gates of four switches: 68 um NMOS and 208 um PMOS (L = 0.2 um, eight separate stripe groups, so that their length draws average), then 80 um NMOS in two groups and 130 um PMOS in four, 15 MOS instances |
| quosix_ota | fully differential two-stage OTA, PMOS input, self-biased first-stage loads, five-transistor CMFB that also pulls the outputs down, 17 MOS devices |
| quosix_bias | mirrors from iref, and the 0.25 V and 0.6 V references |
| quosix_core | two LNAs and six mixers on the phase map, drawn |
| quosix_bb1 | OTA with RF 2.59 kohm, CF 6.15 pF, and 14.7 pF across its inputs |
| quosix_sum | OTA with 20 kohm inputs and a 10 kohm feedback (0.34 pF across it) |
| quosix_rx | the receiver |

The phase map is that of the plan: BB1 A takes LNA 1 on lo1 and LNA 2 on lo2, BB1 B takes
LNA 1 on lo2 and LNA 2 on lo3, and BB1 C takes LNA 1 on lo3 and LNA 2 on lo1 reversed.

## Layout

The core (two LNAs and six mixer quads, 552 x 367 um) is drawn by `layout/core.py` with the
kit's PCells: the two LNAs' common-gate, common-source and sink devices, Ca and Cb
interleaved in common centroid, each mixer quad in common centroid with end dummies, the
six LO lines of equal length between vss shields, and matched wide routes from the LNA
outputs to the mixers and on to the BB1 ports. `doc/layout.rst` gives the floor plan and the
extracted LO line capacitances and route resistances. No GDS or extraction is committed.

## Benches

Benches are in `benches/` and run through `signoff`, which supplies the models of each
corner, the mismatch draws and the cells. The receiver's testbench (`fixture_rx.inc`) feeds
the RF pins from 2 x 50 ohm through a DC block, the LO inputs from 25 ps pulses through
50 ohm, and loads each summing output with 2 pF per side.

| Bench | What it does |
|---|---|
| receive | two 200 ns transients at -40 dBm (tone at fLO+10 MHz, then at 3fLO+10 MHz), single-bin DFT over 100 to 200 ns in `quosix/measure.py`: gain from the RF pins, HR3 and first-stage HR3 (worst output), phase error, supply power |
| blocker | -60 dBm tone at fLO+10 MHz without and with a -20 dBm blocker at 3fLO+40 MHz |
| s11 | 100 ns with the LO running, tone at fLO+20 MHz, impedance over 50 to 100 ns |
| stability | every loop by Tian's method on a probed copy of the netlist, all phases low and lo1p high, every instance (`quosix/stability.py`) |
| startup | LO idle: supply and iref ramped together, iref 1 us late, and every OTA output starting at vdd |
| nf | noise figure estimate from .noise with a static LO, folded with the effective LO's Fourier coefficients (`quosix/nf.py`) |
| lodrv | 50 LO driver copies with their own mismatch draws, each on four switches and the core's LO line, at 1.5 GHz: every switch timed by its own drain current at the corner's threshold (channel at 0.25 V), turn-off and turn-on sigma per mixer path, gap to the next phase (mean, mean less four sigma), edges, gate amplitude, time above 0.9 V |
| phases | the receiver with each LO phase held high in turn, AC at 1 GHz: the signal at each BB1 input against the plan's phase map, as the worst departure in units of one path |
| core | (`signoff/core.toml`) the extracted core alone with lo1p held high, loaded by the three BB1 stages and fed by the bias block: current into BB1 A per volt across the RF pins at 1 GHz |

The noise of a clocked circuit cannot be simulated in ngspice, whose devices are silent in
transient and which has no periodic noise analysis, so the noise figure is an estimate
from .noise and is labelled as one.

## CPU time

One whole-receiver transient (200 ns: 100 ns of settling and one 10 MHz period) was timed
by running the receive bench's deck, as `signoff run` wrote it, under `/usr/bin/time`
(nominal devices, two transients per run, one thread):

| Case | CPU seconds per run | per transient |
|---|---|---|
| tt, fLO = 1 GHz | 583 | 291 |
| ss_cold, fLO = 1.5 GHz | 697 | 349 |

The plan's cap of 4 CPU minutes (240 s) per transient is exceeded by 21% at tt and by 45%
at ss_cold with fLO = 1.5 GHz. In a profile of an earlier cut of the receiver (gear
integration, reltol of 1e-4), device evaluation was 87% of the time. A whole
`signoff run` took 43 to 47 minutes on 8 cores (34 to 37 for the rows, 9 for the planted
fault). `make cputime` repeats the measurement through the sign-off tool. At ss_cold and
1.5 GHz the same run gave a gain of 28.8 dB and a nominal HR3 of 98 dB.

The transients use trapezoidal integration with reltol of 1e-3. On an earlier cut of the
receiver at tt, the six gains of such a run agreed with a gear run at reltol of 1e-4
within 0.001 dB. The nominal HR3 reads 80 dB or more at every corner, far above what is
judged.

## Packages

Python 3 with numpy for the benches' scripts and pytest for the tests, from
`requirements.txt`.
