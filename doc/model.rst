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

The BB1 input seen from the LNAs
--------------------------------
The first agreement run (tt, 1 GHz) read a model gain 1.29 dB over the transistors'
(30.97 against 29.69 dB). The switches move the BB1 input voltage at the offset back up to
fLO on each LNA node, through the same windows, so each LNA's fLO current meets the BB1
input impedance at 10 MHz (96 ohm at tt) in series with its path: with ideal windows
(0.46 + 0.26j) times that impedance. A static AC run cannot show it. The core bench
therefore runs the first phase once more with 20 ohm in series with each BB1 input pin,
which gives the impedance around each LNA's output loop (about 150 - 240j ohm at 1 GHz), and
the model takes Y' = Y z_loop / (z_loop + z_t) at fLO. At 3 fLO the sum over a stage's
windows vanishes, so the third harmonic meets no such impedance. With it the model reads
30.16 dB at tt and 1 GHz.

Checks against the transistors
------------------------------
RESULTS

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
