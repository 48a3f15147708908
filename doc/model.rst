Receiver model
==============

``quosix/model.py`` computes the conversion gain and HR3 of QUOSIX from its blocks'
figures, over 0.5 to 1.5 GHz (nine LO frequencies) and over a population of 1,000 drawn
receivers. It carries the mismatch population that the transistor benches cannot: two
fixed-seed receiver samples per corner land near the middle of the population, while row
hr3_model judges its 1st percentile. The equations are in the module's docstring; this page
gives their reasons, the benches that feed them, and the checks against the transistors.

Effective LO of a path
----------------------
Each LNA output feeds one mixer path on each of the six phases. The LNA output is a current
source: while no path on its node conducts, its charge waits on the node and goes to the
next path when that one closes. A path's window therefore runs from the previous path's
turn-off to its own turn-off wherever the two leave a gap, and from the middle of their
overlap where they overlap. The Fourier coefficient of a window [b1, b2] at the n-th LO
harmonic is (exp(-j n w b1) - exp(-j n w b2)) / (j 2 pi n). A tone at n fLO + 10 MHz reaches
the 10 MHz offset through the path with the phasor Y(n fLO) conj(c_n), where Y is the path's
current into its BB1 stage per volt across the RF pins. Each BB1 stage adds its four paths
and turns the current into voltage; each summing stage weighs two stages.

Inputs, from the model bench
----------------------------
The ``model`` bench (``quosix/modelbench.py``, a command bench of ``signoff/quosix.toml``)
runs three kinds of deck at the corner, on the corner's header with the kit's mismatch
sections of MOS, rppd and cmim in place of the plain ones, so that every instance draws its
own mismatch:

- ``benches/lodrv.sp`` as it is: 50 LO drivers, each on one mixer quad and the core's LO
  line, fLO = 1.5 GHz. Every switch is timed by its drain current at the corner's own
  threshold; the bench writes each switch's turn-on and turn-off instant from its LO pulse's
  50% points. A mixer path is a pair of switches. The model takes the mean over all paths
  and the covariance of (turn-on, turn-off) of the two paths of one driver, which share it.
  The instants are measured at 1.5 GHz and used at every LO frequency: the driver's delays
  are set by its edges, not by the period.
- The extracted core, 20 copies in batches of five, each with its own bias block and three
  BB1 stages, fed from 2 x 50 ohm, with one LO phase held high at a time: AC at the nine LO
  frequencies and at three times each gives every path's Y, which holds the LNA's gain and
  phase and the switch's on-resistance against the LNA output node. An LNA's part of the
  error is the mean over its six paths, and only the difference between the two LNAs of one
  core counts; each path's own part is the rest. The mean of each path over the copies keeps
  the layout's systematic differences between paths.
- BB1 and SUM, 20 copies in batches of five: BB1's transimpedance and input impedance at
  10 MHz with a test current, loaded by two summing inputs; SUM's weights of each input at
  10 MHz with 2 pF per output side.

Each deck of many copies takes hundreds of gmin steps to its operating point, so a first
run finds it and the AC runs start from its node voltages (.nodeset). ngspice's time per
iteration grows with the square of the number of nodesets, so such decks run in batches of
five copies, each batch with a seed of its own (the header's seed times 1000 plus the batch
number and one; the baseband batches are numbered from 100).

The model draws each phase's switch instants, each LNA's error (common to its six paths),
each path's error, and the BB1 and SUM errors of each sample with one seed, and takes the
worst of the three outputs at each LO frequency. Row hr3_model reads the 1st percentile at
the worst frequency. The bench also writes ``model_curves.csv`` (1st percentile, median and
nominal HR3 and gain at each frequency) and ``model_blocks.npz`` in its run folder.

Figures
-------
From ``make test`` (``.ci/run`` in a fresh clone of commit 5d0bd69), model bench at each
corner; HR3 of the worst output, at the worst LO frequency, which is 1.5 GHz at every
corner. The 95% bounds of the 1st percentile come from the binomial law of the number of
samples under it; they hold the population's sampling only, not that of the sigmas, which
come from 50 drivers and 20 cores (about 10% and 16% of a sigma, one standard error).

.. list-table::
   :header-rows: 1

   * - Corner
     - HR3, 1st percentile (95% bounds)
     - HR3, median
     - First-stage HR3, 1st percentile
     - Turn-off / turn-on sigma
     - Mean gap
     - LNA pair gain sigma at 3fLO
     - Path gain sigma at 3fLO
   * - tt
     - 46.8 dB (45.6 to 47.3)
     - 54.6 dB
     - 25.3 dB
     - 0.26 / 0.30 ps
     - 6.1 ps
     - 3.5%
     - 0.10%
   * - ss_cold
     - 45.4 dB (44.7 to 46.3)
     - 52.9 dB
     - 25.9 dB
     - 0.26 / 0.36 ps
     - 23.3 ps
     - 3.3%
     - 0.32%
   * - ss_hot
     - 45.1 dB (44.4 to 45.8)
     - 52.9 dB
     - 26.5 dB
     - 0.28 / 0.37 ps
     - 19.5 ps
     - 2.9%
     - 0.24%
   * - ff_cold
     - 48.5 dB (47.5 to 49.1)
     - 56.6 dB
     - 24.5 dB
     - 0.22 / 0.23 ps
     - 3.8 ps
     - 4.0%
     - 0.04%

The nominal receiver of each corner (every block at its copies' mean) reads 65 to 77 dB:
the means of 20 cores keep their own sampling error as well as the layout's systematic
differences between paths. The LNA pair's gain mismatch of 3 to 4% leaves the first stage
at 24 to 27 dB, and the summing stage cancels it, as the plan has it; the LO drivers' skew
sets the figure. BB1's transimpedance and the SUM weights spread by 0.14 to 0.28%.

The BB1 input seen from the LNAs
--------------------------------
The first agreement run (``signoff sim signoff/quosix.toml agreement --corner tt --at
flo=1e9`` on the working tree before commit 5d0bd69, extracted core) read a model gain 1.29 dB
over the transistors' (30.97 against 29.69 dB). The switches move the BB1 input voltage at the offset back up to
fLO on each LNA node, through the same windows, so each LNA's fLO current meets the BB1
input impedance at 10 MHz (96 ohm at tt) in series with its path: with ideal windows
(0.46 + 0.26j) times that impedance. A static AC run cannot show it. The core bench
therefore runs the first phase once more with 20 ohm in series with each BB1 input pin,
which gives the impedance around each LNA's output loop (about 150 - 240j ohm at 1 GHz), and
the model takes Y' = Y z_loop / (z_loop + z_t) at fLO. At 3 fLO the sum over a stage's
windows vanishes, so the third harmonic meets no such impedance. With it the model reads
30.16 dB at tt and 1 GHz (the same run's blocks, and the run of 5d0bd69).

Checks against the transistors
------------------------------
``make modelcheck`` runs the ``edges`` bench three times at ss_cold and fLO = 1.5 GHz: the
receiver as it is, with the lo2p pulse 5 ps longer (its turn-off moved alone), and with the
lo2p pulse started 5 ps later with the same end (its turn-on moved alone). Each run is the
receive bench's two transients (tones at fLO + 10 MHz and 3 fLO + 10 MHz, -40 dBm) on the
extracted core, with gear integration, since the receive bench's plain trapezoidal
integration of the time set a floor near 53 dB of HR3 at tt. The model takes the blocks' nominal figures at ss_cold
(one core, one baseband copy, the LO driver bench's instants) and the same 5 ps on both
switch instants of lo2p's driver; it also prints its figure under the set-aside rule
(each window from its own turn-on). The mean gap between phases at ss_cold is 23.3 ps, so
the switches never overlap here. The figures below come from three runs of the ``edges``
bench with the arguments that ``make modelcheck`` passes (``signoff sim signoff/quosix.toml
edges --corner ss_cold --at flo=1.5e9`` with ``--at moved_off=5e-12``, ``--at
moved_on=5e-12`` or neither), started by hand on the working tree that became commit
5d0bd69, before the target was written; ``make modelcheck`` itself has not been run. HR3 in
dB; the model with the BB1 input impedance in the loop:

.. list-table::
   :header-rows: 1

   * - Case
     - Output
     - Transistors
     - Model (handover rule)
     - Model (turn-on rule)
   * - as drawn
     - out1, out2, out3
     - 77.9, 79.4, 80.5
     - 151.5, 148.8, 159.8
     - the same
   * - turn-off 5 ps later
     - out1, out2, out3
     - 38.9, 39.1, 66.8
     - 36.5, 42.6, 42.4
     - 151.5, 148.8, 159.8
   * - turn-on 5 ps later
     - out1, out2, out3
     - 52.8, 51.0, 64.4
     - 151.5, 148.8, 159.8
     - 42.6, 42.4, 36.5

The check fails. With the turn-off moved, the worst output reads 38.9 dB on the transistors
and 36.5 dB in the model: 2.4 dB apart against the 1 dB asked, the model on the pessimistic
side. With the turn-on moved, the transistors read 51.0 dB, where the handover rule sees no
effect and the turn-on rule 36.5 dB: the circuit follows the handover rule, but a turn-on
moved by 5 ps acts as a boundary moved by about 1 ps (one boundary 1 ps late gives about
50 dB here). In both cases out3 = (VB + VC)/2 keeps its rejection on the transistors, so the
error sits in stage A, and neither rule puts it there: the handover rule moves the charge
of LNA 1 from C to B and that of LNA 2 from B to A at the same instant, which leaves out3
half of it. A leak of the waiting charge through the LNA output conductance was worked
through by hand and would move the lo1p/lo2p boundary, which shows most on out3; it does
not explain it either. The cause is not found, and the item stands in ``signoff/pending``
with these figures.

What it means for row hr3_model, as an estimate from these two runs only: the transistors
show 0.76 of the model's error for a moved turn-off (2.4 dB) and about 0.2 ps of boundary
per ps of moved turn-on, which the model leaves out. With the turn-off sigma of 0.26 ps and
the turn-on sigma of 0.30 ps at ss_cold, the two added in power come to about 0.21 ps of
boundary sigma against the model's 0.26 ps, so the model's figure would stay on the safe
side. One phase and one corner were run; this is not shown at the other corners.

Tests
-----
``tests/test_model.py`` checks the model on cases whose answer is known: the ideal
one-third-duty coefficients, an ideal stage with no third harmonic, the fundamental against
its closed form (sqrt(3)/pi of the path current, stages 60 degrees apart), a reversed mixer
row (one LNA's polarity into one stage) ruining the rejection, a whole LNA reversed, which the
summing stage cancels as it cancels any LNA mismatch while the first stage shows it, the
window rule in a gap (a turn-on inside the gap changes nothing, a turn-off moves the
boundary) and in an overlap (the middle), one late boundary against the plan's figures
(1 ps: 50 dB, 5 ps: 36 dB at 1.5 GHz), the worst-output picker in any order, the fit of the
LNA and path sigmas on a drawn set, and garbled or missing simulator output, which fails
with the file and line.
