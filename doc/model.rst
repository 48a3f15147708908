Receiver model
==============

``quosix/model.py`` computes the conversion gain and HR3 of QUOSIX from its blocks' figures,
over 0.5 to 1.5 GHz (nine LO frequencies) and over a population of 1,000 drawn receivers.
It carries the mismatch population that the transistor benches cannot: two fixed-seed
receiver samples per corner land near the middle of the population, while row hr3_model
judges its 1st percentile. The equations are in the module's docstring. This page gives
their reasons, the benches that feed them, the checks against the transistors and the
error budget of the main figure.

Effective LO of a path
----------------------
Each LNA output feeds one mixer path on each of the six phases. A path conducts from its
switches' turn-on to their turn-off, and takes that interval (a fraction g of a moved
turn-off, measured at 0.98 to 1.07). Between two paths on one
LNA node the switches leave a gap (23 ps at ss_cold and 1.5 GHz, 6 ps at tt), in which the
LNA charge waits on the node. When the next path closes, it takes a share s of that charge
and the rest is lost. A later turn-off of path k therefore costs path k+1 the share s of
the move, and a later turn-on costs its own path a weight w of the move. The handover rule
of the first model (s = 1, w = 0) gave the next path the whole gap. Where two paths overlap,
the boundary sits in the middle of the overlap. The Fourier coefficient of a window
[b1, b2] at the n-th LO harmonic is (exp(-j n w b1) - exp(-j n w b2)) / (j 2 pi n), and a
tone at n fLO + 10 MHz reaches the 10 MHz offset through the path with the phasor
Y(n fLO) conj(c_n), where Y is the path's current into its BB1 stage per volt across the RF
pins. Each BB1 stage adds its four paths, and each summing stage weighs two stages.

Inputs, from the model bench
----------------------------
The ``model`` bench (``quosix/modelbench.py``, a command bench of ``signoff/quosix.toml``)
runs four kinds of deck at the corner. The block decks run on the corner's header with the
kit's mismatch sections of MOS, rppd and cmim in place of the plain ones, so that every
instance draws its own mismatch.

- ``benches/lodrv.sp`` as it is: 50 LO drivers, each on one mixer quad and the core's LO
  line, fLO = 1.5 GHz. Every switch is timed by its drain current at the corner's own
  threshold, and the bench writes each switch's turn-on and turn-off from its LO pulse's
  50% points. A mixer path is a pair of switches. The model takes the mean over all paths
  and the covariance of (turn-on, turn-off) of the two paths of one driver, which share it.
- The extracted core, 20 copies in batches of five, each with its own bias block and three
  BB1 stages, fed from 2 x 50 ohm, with one LO phase held high at a time. AC at the nine LO
  frequencies and at three times each gives every path's Y, which holds the LNA's gain and
  phase and the switch's on-resistance against the LNA output node. An LNA's part of the
  error is the mean over its six paths, and only the difference between the two LNAs of one
  core counts. Each path's own part is the rest. The gain and phase parts of each error are
  drawn with the correlation that the copies show (0.88 to 0.999), because one device sets
  both. The first phase runs again with 20 ohm in series with each BB1 input pin, at fLO and
  3 fLO, for the impedance around each LNA's output loop.
- One core with nominal devices, on the plain header, for the nominal admittances. The mean
  of 20 mismatched copies keeps their sampling error as a fixed error of every path, which
  put the nominal receiver at 67 to 77 dB of HR3 in the first model, against 109 to 115 dB
  now (``make test`` in a clean clone of cda9c85) and 113.8 dB for the nominal transistor
  receiver at tt (row function_tt).
- BB1 and SUM, 20 copies in batches of five: BB1's transimpedance and input impedance at
  10 MHz with a test current, loaded by two summing inputs, and SUM's weights of each input
  at 10 MHz with 2 pF per output side.
- The per-path deck (``quosix/paths.py``), on the plain header, described below.

Each deck of many copies takes hundreds of gmin steps to its operating point, so a first
run finds it and the AC runs start from its node voltages (.nodeset). Such decks run in
batches of five copies, each batch with a seed of its own (the header's seed times 1000 plus
the batch number and one; the baseband batches are numbered from 100).

The model draws each phase's switch instants, each LNA's error (common to its six paths),
each path's error, and the BB1 and SUM errors of each sample with one seed, and takes the
worst of the three outputs at each LO frequency. Row hr3_model reads the 1st percentile at
the worst frequency. The bench writes ``model_curves.csv``, ``model_blocks.npz`` (the fitted
blocks and every copy's figures) and ``model_population.npz`` (every drawn receiver's
figures) in its run folder.

The per-path deck
-----------------
The per-path deck is the extracted core with its bias block and its six LO drivers fed from
50 ohm through the receiver's LO sources, at fLO = 1.5 GHz. Every switch reaches its BB1
input through a 0 V source of its own, so every path's current is read alone. Two tones,
at fLO + fLO/8 and 3 fLO + fLO/4, give each path's conversion at both harmonics as one
phasor over 8 whole LO periods, after 4 periods of settling. Every switch's turn-on and
turn-off are read in the same run, from its gate crossing the corner's own threshold (the
nominal switch's threshold plus the channel's 0.25 V). The deck runs four times:

- as drawn;
- with the lo2p pulse ending 5 ps later, which moves its switches' turn-off by 5.1 to 6.0 ps;
- with the lo2p pulse starting 5 ps later and ending as before, which moves the turn-on by
  4.7 to 5.0 ps and the turn-off by -0.1 to -1.2 ps, because the gate then peaks lower.
  A least-squares fit over all twelve paths of both moved runs gives the share s, the
  weight w and the own gain g, at fLO and at 3 fLO. At 3 fLO a window's two ends pull along
  nearly one direction, so only the two runs that move them apart can tell g from w;
- with the two switches of LNA 1's path on lo2p 2% narrower, for how a path's own error
  splits between it and the next path (below).

The BB1 inputs of the deck are ideal grounds at 0.25 V. The deck's offsets are 0.19 and
0.38 GHz, where BB1's input impedance is not the one at 10 MHz, and the model adds that
impedance at the receiver's own offset itself (next section). The grounds, the window and the
moved edges are modelling choices, each checked on an earlier form of the deck at ss_cold
(run by hand on the working tree before commit d45ea77), which delayed the whole lo2p pulse and
held g at 1. With the three BB1 stages in place of the grounds it read s = 0.76 and w = 0.23
at fLO and s = 0.856 and w = 0.18 at 3 fLO, against 0.72, 0.26, 0.856 and 0.19 with the
grounds. A 16-period window (offsets of fLO/16 and fLO/8) read 0.77, 0.26, 0.84 and 0.19.
On a 40-period run, windows that start after 4, 8, 16 and 24 periods read the share within
0.005 of each other, and steps of 1 ps and 2 ps read it within 0.001. Held at g = 1, that
form read s = 0.856 and w = 0.19 at 3 fLO, where the two single-edge runs read s = 0.74,
w = 0.17 and g = 1.05: a whole delayed pulse moves both ends of a window alike and cannot
tell g from w.

The fit leaves part of the moved paths' change unexplained (the residual below, as a
fraction of the change). The run with the start moved shows most of it: there the own
path's third-harmonic conversion turns by about 1.5 ps worth at right angles to any edge
move, which no window rule holds.

The deck's figures at each corner come from model bench runs of ``signoff sim
signoff/quosix.toml model --corner CORNER`` on commit fd0765e, whose model bc5c8c7 keeps,
and ``make test`` in a clean clone of bc5c8c7 read the same hr3_model at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap
     - s, w, g at fLO
     - s, w, g at 3 fLO
     - Residual at fLO, 3 fLO
     - Own, next at 3 fLO
   * - tt
     - 6.1 ps
     - 0.89, 0.15, 1.00
     - 0.87, 0.10, 1.00
     - 7%, 12%
     - 0.67 at -3 deg, 0.49 at 179 deg
   * - ss_cold
     - 23.3 ps
     - 0.84, 0.38, 1.06
     - 0.74, 0.17, 1.05
     - 17%, 29%
     - 0.55 at -11 deg, 0.35 at 162 deg
   * - ss_hot
     - 19.5 ps
     - 0.85, 0.38, 1.07
     - 0.74, 0.18, 1.04
     - 17%, 28%
     - 0.61 at -10 deg, 0.38 at 164 deg
   * - ff_cold
     - 3.8 ps
     - 0.91, 0.11, 0.98
     - 0.90, 0.09, 0.99
     - 5%, 9%
     - 0.73 at -2 deg, 0.55 at -177 deg

The gap is the LO driver bench's mean gap from one phase's turn-off to the next one's
turn-on. The last column is the split of a path's own error (next section).

The BB1 input seen from the LNAs
--------------------------------
A static AC run holds the BB1 inputs at their RF impedance, but in the running receiver the
switches move each BB1 input voltage at the offset back up to every LNA harmonic, where it
drives each LNA's loop (the LNA output node against the conducting path), and the loop's
current comes down again through the windows into every stage. The model solves that as
one 3 x 3 matrix on the stage currents of both tones, I = (1 + z_in B)^-1 I0, with B from
the windows at fLO and 3 fLO and each LNA's loop impedance at both (module docstring). With
ideal windows the signal meets (6 / pi^2) z_in in series with its loop, about 0.85 dB of
gain at tt and 1 GHz. At 3 fLO the loading acts on the pattern (1, -1, 1) over the three
stages, which the summing stages cancel, so it shows in the first stage alone. On the blocks
of the tt run it raises the median first-stage HR3 at 1 GHz from 37.2 to 38.6 dB, and at
ss_cold and 1.5 GHz from 37.4 to 39.3 dB. The first model loaded the fundamental alone,
with one impedance per LNA found for equal LNA currents (``doc/failures.rst``).

Path errors in the switching receiver
-------------------------------------
The static core bench sees a path's own error (mostly its switches' on-resistance, divided
against the LNA node) as a loss of that path alone. In the switching receiver a path with
more on-resistance leaves more charge on the node at its turn-off, and the next path takes
it. The per-path deck's run with the narrowed switches reads the split against the static
error of the same
change: at ss_cold and 1.5 GHz the path keeps 0.55 of its static error at 3 fLO and the next
path takes 0.35 of it with the opposite sign (0.67 and 0.49 at tt). The model passes that part
to the next path of the same LNA. The LNA's own error scales its current in every window
alike, so it is not split.

Figures
-------
Row hr3_model before and after this model, HR3 of the worst output at the 1st percentile of
1,000 drawn receivers, at the worst LO frequency, which is 1.5 GHz at every corner. "Before"
is the first model (handover rule, static path errors, the fundamental alone loaded by the
BB1 input, nominal admittances from the mean of the copies), from ``make test`` in a clean
clone of commit f30067e. "After" is this model, from ``make test`` in a clean clone of
commit bc5c8c7 and the model bench runs named above. The
95% bounds of the 1st percentile come from the binomial law of the number of samples under
it. They hold the population's sampling only, not that of the sigmas, which come from 50
drivers and 20 cores (about 10% and 16% of a sigma, one standard error).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After (95% bounds)
     - Median
     - First-stage HR3, 1st percentile
     - Turn-off / turn-on sigma
     - LNA pair gain sigma at 3fLO
     - Path gain sigma at 3fLO
   * - tt
     - 46.8 dB
     - 48.1 dB (46.8 to 48.5)
     - 56.3 dB
     - 26.6 dB
     - 0.26 / 0.30 ps
     - 3.5%
     - 0.10%
   * - ss_cold
     - 45.4 dB
     - 47.3 dB (46.1 to 48.2)
     - 55.5 dB
     - 27.5 dB
     - 0.26 / 0.36 ps
     - 3.3%
     - 0.32%
   * - ss_hot
     - 45.1 dB
     - 47.1 dB (46.0 to 47.6)
     - 55.0 dB
     - 28.6 dB
     - 0.28 / 0.37 ps
     - 2.9%
     - 0.24%
   * - ff_cold
     - 48.5 dB
     - 49.5 dB (48.5 to 50.1)
     - 57.6 dB
     - 25.4 dB
     - 0.22 / 0.23 ps
     - 4.0%
     - 0.04%

The nominal receiver of each corner reads 109 to 115 dB in the model. The LNA pair's gain
mismatch of 3 to 4% left the first stage at 25 to 29 dB, and the summing stage cancels it.
Since the LNA bias repair (QUOSIX design review, case 21: bias diodes shared by both LNAs, the LNA devices
written as their drawn stripe groups) the model bench reads an LNA pair gain sigma at 3 fLO
of 0.63, 0.77, 0.98 and 1.13% and a first-stage HR3 at the 1st percentile of 39.3, 38.3,
37.5 and 36.2 dB at ss_cold, ss_hot, tt and ff_cold, with hr3_model at 47.5, 47.2, 48.1 and
49.5 dB (``make test`` in a clean clone of 3474141, extracted core); the first stage is row
hr3_stage1_model.

Error budget
------------
The model bench prints hr3_model at the worst frequency with each error source drawn alone,
from the same draws as the whole population, and the datasheet gives the table at every
corner (QUOSIX datasheet, section Error budget of hr3_model). At 1.5 GHz (``make test`` in a
clean clone of cda9c85) the turn-off timing alone reads 49.0 to 50.0 dB, the paths' own
errors alone 51.7 dB at ss_cold, 52.8 dB at ss_hot, 56.2 dB at tt and 61.2 dB at ff_cold,
the turn-on timing alone 60 to 70 dB, and each of the LNA pair, BB1 and SUM alone 85 dB or
more. The timing sets the figure at every
corner, and at the slow corners the paths come close.

The receiver's own Monte Carlo
------------------------------
``make montecarlo`` runs the receive bench on 20 fixed-seed samples at tt with fLO = 1 GHz
and at ss_cold with fLO = 1.5 GHz (extracted core), and the model bench at both corners, and
compares HR3 and first-stage HR3 of the worst output: the transistors' median with its 95%
interval from the order statistics, their lower quartile and lowest sample, against the
model's median, lower quartile and 10th percentile at the same corner and fLO. The model's
median must lie in the transistors' interval and its lower quartile no more than 1 dB above
theirs. Twenty samples say nothing of the 1st percentile itself, but a model whose bulk is
right in both directions is the one whose tail the row may trust.

The receive runs were started by hand with the target's commands on commit 61fd5b8, whose
receiver and receive bench are unchanged since, before the target was written (about two
hours on 8 cores, beside other runs). The model runs are those of the tables above, and the
target's last step (``python3 -m quosix.montecarlo build/montecarlo``) read them all. HR3 of
the worst output, dB:

.. list-table::
   :header-rows: 1

   * - Point
     - Figure
     - Transistors: median (95% interval), quartile, lowest
     - Model: median, quartile, 10th percentile
     - Held
   * - tt, 1 GHz
     - HR3
     - 59.9 (58.2 to 65.2), 58.0, 55.2
     - 59.4, 56.4, 54.2
     - yes
   * - tt, 1 GHz
     - first-stage HR3
     - 39.7 (35.6 to 46.1), 35.4, 30.9
     - 38.6, 33.7, 30.9
     - yes
   * - ss_cold, 1.5 GHz
     - HR3
     - 57.7 (57.4 to 62.7), 57.3, 53.8
     - 55.5, 53.0, 51.0
     - median 1.8 dB under the interval
   * - ss_cold, 1.5 GHz
     - first-stage HR3
     - 40.0 (38.1 to 43.8), 37.8, 32.7
     - 39.3, 35.2, 32.5
     - yes

The model holds at tt. At ss_cold and 1.5 GHz its median lies 1.8 dB under the transistors'
interval, on the pessimistic side, and its quartile 4.4 dB under theirs. Three forms of the
model were held against these samples there, with their medians: the window share from a
whole delayed pulse with the BB1 input loading and nominal admittances from a nominal core
(53.5 dB, on the working tree before commit d45ea77), then path errors split with the next
path (55.4 dB, commit d45ea77), then the share, turn-on weight and own gain from the two
single-edge runs (55.5 dB, commit fd0765e). The gap stands in ``signoff/pending`` as
model_population.

The first model met another draw of transistor samples in the design review (case 33: a
median of 59.6 dB at tt and of 59.9 dB at ss_cold and 1.5 GHz, where the model read 57.8 and
52.8 dB). To find which of the model's terms made the difference, each candidate below was
taken out of the model as it now stands, one at a time, on the blocks of the model runs
above. The medians of HR3 of
the worst output, dB, at tt and 1 GHz and at ss_cold and 1.5 GHz:

.. list-table::
   :header-rows: 1

   * - Model
     - tt, 1 GHz
     - ss_cold, 1.5 GHz
   * - as it stands
     - 59.4
     - 55.5
   * - a path's own error kept whole by it, as the static core bench sees it
     - 58.9
     - 53.7
   * - nominal admittances from the mean of the 20 copies (nominal HR3 75 and 68 dB)
     - 59.1
     - 55.4
   * - no BB1 input loading at 3 fLO (first-stage median 37.2 and 37.4 dB against 38.6
       and 39.3 dB)
     - 59.4
     - 55.5
   * - gain and phase parts of the errors drawn apart
     - 59.2
     - 55.7
   * - the handover rule in place of the share, weight and own gain
     - 59.2
     - 55.6
   * - the switch edges' sigma halved
     - 64.1
     - 59.1

The paths' own errors made the largest difference at ss_cold, where the switches' on-
resistance is highest. The switch timing sets the spread at both points, and the edge
check below finds the model's residue for a moved turn-off 1.5 to 2.5 dB over the
transistors' at the outputs that matter, which is about the remaining gap. The other
candidates were read as follows. The LO driver bench at tt reads a turn-off sigma of 0.27 ps
at 1 GHz against 0.25 to 0.26 ps at 1.5 GHz on the same two seeds (``signoff sim
signoff/quosix.toml lodrv --corner tt --samples 2 --at flo=1e9,1.5e9``), so taking the
instants at 1.5 GHz makes the model slightly optimistic at 1 GHz, the wrong sign to explain
the gap. The two paths of one phase move alike in the per-path deck (LNA 1's and LNA 2's
paths within 0.02 ps), so pairing switches into paths holds. The driver bench times its
switches 4 ps later at turn-on and 1.8 ps later at turn-off than the gate crossings on the
extracted core at ss_cold, a shift common to every phase that moves only the nominal gap.
In a receive sample every device draws its own mismatch (the sample header loads the kit's
mismatch sections for MOS, rppd and cmim). The nominal admittances matter little for the
bulk (0.1 to 0.3 dB) but set the nominal receiver, and are now taken from a nominal core.

Checks against the transistors
------------------------------
``make modelcheck`` runs the ``edges`` bench three times at ss_cold and fLO = 1.5 GHz: the
receiver as drawn, with the lo2p pulse ending 5 ps later, and with it starting 5 ps later
with the same end. Each run is the receive bench's two transients with gear integration on
the extracted core, and reads every switch's turn-on and turn-off in the same run. The
model takes those instants with nominal blocks of the same corner. The runs as drawn carry
a first-stage residue of their own (41.4 dB in every stage on the transistors, 46.8 dB in
the model, a pattern (1, -1, 1) that the summing stages cancel), so the check compares the
residue that each moved edge adds to that of the run as drawn, in every stage and output.
The figures below come from one ``make modelcheck`` on commit fd0765e, in
dB under the fundamental, with the model given as its difference from the transistors:

.. list-table::
   :header-rows: 1

   * - Case
     - Moved switch edges
     - out1, out2, out3
     - VA, VB, VC
   * - end moved
     - turn-off 5.89 ps, turn-on 0.04 ps
     - transistors 38.9, 40.7, 54.3; model -1.5, -2.5, +1.4
     - transistors 38.5, 47.9, 42.6; model -1.9, -4.3, -0.9
   * - start moved
     - turn-on 4.68 ps, turn-off -1.13 ps
     - transistors 51.4, 52.6, 61.6; model +3.4, +11.9, -6.2
     - transistors 50.7, 57.5, 55.0; model +7.6, +2.0, -1.0

The check misses the 1 dB asked. With the turn-off moved, the model reads a larger residue
than the transistors on every stage and on the two outputs that carry it, by 0.9 to 4.3 dB,
which is the pessimistic side. With the turn-on moved, the transistors read much more in
stage A (LNA 2's own path on lo2p) than any window rule gives: the own path's third-harmonic
conversion turns at right angles to an edge move (the per-path deck above). Three forms of
the rule were held against the same runs, with the worst departure over stages and outputs:
the handover rule 9.0 dB, the share and weight of a whole delayed pulse with g held at 1
14.1 dB, and the present rule 11.9 dB. The turn-on timing alone is 60 to 70 dB in the error
budget, so this miss moves the main figure little; the turn-off case, which sets it, errs on
the safe side. The item stands in ``signoff/pending`` as model_check.

The stripe-group rule
---------------------
The kit draws one gate-length offset of 2 nm sigma per MOS instance, whatever its width or
finger count, while its threshold and mobility terms scale with the area. The simulated
sigma of a wide device therefore depends on how many instances it is written as. The
receiver's Monte Carlo and the model's block benches simulate the same netlists, so they
share the rule, and the population check above does not test it. The devices whose length
mismatch sets a row are written as stripe groups: the LO driver's first-stage PMOS, which
sets the switch turn-off (eight instances of 26 um at L = 0.2 um), and its second stage (two
NMOS instances of 40 um, four PMOS of 32.5 um), which sets the turn-on and the gap; and the
LNAs' common-gate, common-source and sink devices, which set the LNA pair's gain mismatch
(two stripe groups each, which ``make extract`` writes apart again after merging the
stripes). Every other device is one instance, which overstates its length mismatch: the
switches (whose stripes the extraction merges into one device each), the first-stage NMOS
of the driver and the small LNA and bias devices. With each LNA device one instance, the
model bench read an LNA pair gain sigma of 1.69% and a first-stage HR3 of 32.9 dB at
ff_cold, against 1.13% and 36.2 dB as written (QUOSIX design review, case 21). ``make
stripes`` runs the model bench at the four corners with each LO driver device written as
one instance of the same size and length.

The two sides of the rule, HR3 of the worst output at the 1st percentile at 1.5 GHz, from
``make test`` and ``make stripes`` in a clean clone of commit 3474141 (model,
on the extracted core and the schematic driver):

.. list-table::
   :header-rows: 1

   * - Corner
     - hr3_model, stripe groups
     - hr3_model, one instance each
     - Turn-off / turn-on sigma, stripe groups
     - Turn-off / turn-on sigma, one instance each
   * - tt
     - 48.1 dB
     - 41.7 dB
     - 0.26 / 0.30 ps
     - 0.54 / 0.79 ps
   * - ss_cold
     - 47.5 dB
     - 43.1 dB
     - 0.26 / 0.36 ps
     - 0.47 / 0.95 ps
   * - ss_hot
     - 47.2 dB
     - 41.7 dB
     - 0.28 / 0.37 ps
     - 0.55 / 0.99 ps
   * - ff_cold
     - 49.5 dB
     - 43.2 dB
     - 0.22 / 0.23 ps
     - 0.45 / 0.61 ps

Both sides meet the row. Written as one instance, the first-stage PMOS draws one 2 nm
offset for 208 um of width, which is the pessimistic side; the stripe groups assume that
groups 26 um apart draw their lengths apart, which the kit does not say.

Tests
-----
``tests/test_model.py`` checks the model on cases whose answer is known: the ideal
one-third-duty coefficients, an ideal stage with no third harmonic, the fundamental against
its closed form (sqrt(3)/pi of the path current, stages 60 degrees apart), a reversed mixer
row (one LNA's polarity into one stage) ruining the rejection, a whole LNA reversed, which the
summing stage cancels as it cancels any LNA mismatch while the first stage shows it, the
handover rule in a gap (a turn-on inside the gap changes nothing, a turn-off moves the
boundary) and in an overlap (the middle), the share and turn-on weight moving the windows,
one late boundary against the plan's figures (1 ps: 50 dB, 5 ps: 36 dB at 1.5 GHz), the BB1
input loading against its closed form and at 3 fLO on the first stage alone, a path's
error kept or passed to the next path of its LNA, the worst-output picker in any order, the
fit of the LNA and path sigmas and of the correlation of their parts on a drawn set, and
garbled or missing simulator output, which fails with the file and line.
``tests/test_paths.py`` checks the per-path deck's ammeters on a flat core, a switch on the
wrong stage, and the fit, which finds a known share, weight and own gain again.
