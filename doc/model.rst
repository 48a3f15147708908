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
switches' turn-on to their turn-off, and takes all of that interval. Between two paths on one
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
  drawn with the correlation that the copies show (0.96 to 0.999), because one device sets
  both. The first phase runs again with 20 ohm in series with each BB1 input pin, at fLO and
  3 fLO, for the impedance around each LNA's output loop.
- One core with nominal devices, on the plain header, for the nominal admittances. The mean
  of 20 mismatched copies keeps their sampling error as a fixed error of every path, which
  put the nominal receiver at 67 to 77 dB of HR3 in the first model, against 111 to 115 dB
  now and 113.7 dB for the nominal transistor receiver at tt.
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
nominal switch's threshold plus the channel's 0.25 V). The deck runs three times:

- as drawn;
- with the lo2p pulse 5 ps later, which moves its switches' turn-on by 4.99 to 5.01 ps and
  their turn-off by 5.02 ps. A least-squares fit over all twelve paths gives the share s and
  the weight w, at fLO and at 3 fLO, with each path's end held at its own turn-off. At fLO a
  free fit of that end gives 0.89 to 0.93 of the move, near the rule's 1. At 3 fLO a window's
  two ends pull along nearly one direction, so the end is held there;
- with the two switches of LNA 1's path on lo2p 2% narrower, for how a path's own error
  splits between it and the next path (below).

The BB1 inputs of the deck are ideal grounds at 0.25 V. The deck's offsets are 0.19 and
0.38 GHz, where BB1's input impedance is not the one at 10 MHz, and the model adds that
impedance at the receiver's own offset itself (next section). This is a modelling choice.
With the three BB1 stages in place of the grounds, the same deck at ss_cold (run by hand on
the working tree of this change) reads s = 0.76 and w = 0.23 at fLO, and s = 0.856 and
w = 0.18 at 3 fLO, against 0.72, 0.26, 0.856 and 0.19 with the grounds. The settling was
shown on a 40-period run of the deck with the BB1 stages and 16-period windows: windows
that start after 4, 8, 16 and 24 periods read the share within 0.005 of each other, and
steps of 1 ps and 2 ps read it within 0.001. A window of 16 periods (offsets of fLO/16 and
fLO/8) reads s = 0.77 and w = 0.26 at fLO and 0.84 and 0.19 at 3 fLO. The fit leaves 6 to 21%
of the moved paths' change unexplained.

.. include:: model_rule.rst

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
of the tt run it raises the median first-stage HR3 at 1 GHz from 37.2 to 38.5 dB, and at
ss_cold and 1.5 GHz from 37.1 to 38.9 dB. The first model loaded the fundamental alone,
with one impedance per LNA found for equal LNA currents (``doc/failures.rst``).

Path errors in the switching receiver
-------------------------------------
The static core bench sees a path's own error (mostly its switches' on-resistance, divided
against the LNA node) as a loss of that path alone. In the switching receiver a path with
more on-resistance leaves more charge on the node at its turn-off, and the next path takes
it. The per-path deck's third run reads the split against the static error of the same
change: at ss_cold and 1.5 GHz the path keeps 0.55 of its static error at 3 fLO and the next
path takes 0.35 of it with the opposite sign; at tt 0.67 and 0.49. The model passes that part
to the next path of the same LNA. The LNA's own error scales its current in every window
alike, so it is not split.

.. include:: model_figures.rst

The receiver's own Monte Carlo
------------------------------
.. include:: model_montecarlo.rst

Checks against the transistors
------------------------------
.. include:: model_edges.rst

The stripe-group rule
---------------------
The kit draws one gate-length offset of 2 nm sigma per MOS instance, whatever its width or
finger count, while its threshold and mobility terms scale with the area. The simulated
sigma of a wide device therefore depends on how many instances it is written as. The
receiver's Monte Carlo and the model's block benches simulate the same netlists, so they
share the rule, and the population check above does not test it. The devices whose length
mismatch sets a row are written as stripe groups: the LO driver's first-stage PMOS, which
sets the switch turn-off (eight instances of 26 um at L = 0.2 um), and its second stage (two
NMOS instances of 40 um, four PMOS of 32.5 um), which sets the turn-on and the gap. Every
other device is one instance, which overstates its length mismatch: the LNA devices, the
switches (whose stripes the extraction merges into one device each) and the first-stage
NMOS of the driver. ``make stripes`` runs the model bench at the four corners with each LO
driver device written as one instance of the same size and length.

.. include:: model_stripes.rst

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
