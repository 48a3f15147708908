Design failures
===============

Each entry is a failure met while the receiver was designed, with its cause and the fix.
Figures are from schematic simulations at the corner named.

LNA noise figure of 9 dB
------------------------
The first LNA (a PMOS common-source stage sharing its current with the common-gate NMOS,
3.7 mA per LNA) had a noise figure of 9.05 dB for the LNA pair at tt, against the 2.9 noise
factor that the plan assumed for the whole front end. The PMOS channel noise is not
cancelled, and the input was over-matched (about 21 ohm per pin), so the pins carried only
0.3 of the source EMF and the common-source stage saw little signal.
Fix: the common-source stage became an inverter (PMOS and an NMOS sink sharing each side's
current), the common-gate current was cut to 0.4 mA with a 640 ohm DC return per LNA, and
Cb was raised to 1.9 pF. The pair now reaches 4.7 dB at tt and S11 of -11.4 dB or better at
1.5 GHz, at 5.1 mA per LNA.

LNA common-gate bias from a diode replica
-----------------------------------------
A diode-connected replica of the common-gate device left its PMOS feeder with 0.06 to
0.17 V at ss_cold, and the common-gate current fell to 1.35 mA.
Fix in the first LNA: a scaled half-circuit replica held at ref06 by a small loop. The
second LNA runs the common-gate device at 0.4 mA, where a diode replica (CG/16 with
16 x 640 ohm) has headroom again.

LNA common-mode trim range under mismatch
-----------------------------------------
At ff_cold with one mismatch seed the first LNA's output common mode sat at 0.68 V,
because 0.2 mA of trim current was less than three sigma of the replica and mirror
mismatch. A PMOS trim of 0.5 mA fixed the range but added 0.17 to the noise factor, and an
NMOS trim on `cmc` moved the common mode by 35 to 73 mV at the slow corners, because `cmc`
sat at an NMOS gate voltage while the amplifier's mirror node sat near vdd - Vsg.
Fix: the CMFB trims the NMOS sink bias through a 25 uA PMOS feeder whose Vsg equals that of
the amplifier's load.

LNA mirrors with unequal finger widths
--------------------------------------
The NMOS sink ran 27% high and the output common mode fell to 0.45 V. At L = 0.13 um a
mirror depends on finger width and Vds.
Fix: every diode takes the finger width of the device it mirrors.

LO phases overlapping
---------------------
The first LO driver (12/24 then 48/96 um) had 47 and 40 ps edges at tt and a falling delay
11 ps longer than the rising one. The gate pulses widened and adjacent phases overlapped
(gap -2.8 ps with mismatch).
Fix: a stronger first-stage PMOS and second-stage NMOS (36/96 then 80/144 um) end the pulse
early. The gap at 0.75 V is now 6.8 ps at tt and 3.2 ps at ff_cold.

LO driver turn-off skew above budget
------------------------------------
The first bench quoted a phase skew sigma of 0.55 to 0.59 ps at ss_cold and 1.5 GHz, the
sigma of the mean of the rise and fall delays. That figure hid the edge that counts: each
mixer path collects the LNA current up to its own turn-off, and the turn-off sigma of the
same driver was 0.83 ps. The kit's mismatch sections draw one gate-length offset (2 nm
sigma) for each instance, whatever its width or finger count, and a 2 nm shift of the
first-stage PMOS alone moved the turn-off by 0.75 ps at ss_cold, against 0.14 ps for the
second-stage PMOS and 0.05 ps or less for the NMOS devices. Longer PMOS devices alone (0.15
to 0.26 um) slowed stage one, passed the sensitivity on to the other devices and cut the
time above 0.9 V to 46 ps at L = 0.26 um.
Fix: the bench now times every switch by its own drain current at the corner's threshold
and prints the turn-off and turn-on sigma per mixer path. The first-stage PMOS is drawn at
L = 0.2 um as eight separate stripe groups (208 um in all), whose draws average, with the
first-stage NMOS at 68 um and the second-stage PMOS at 130 um to win back the speed. With
the second stage still one instance, the turn-off sigma was 0.25 ps at ss_cold (two seeds
of 50 copies), for 7 more MOS instances per driver and 9% more driver current. The present
driver is that of "LO driver at the crossed corners" below, and row lodrv_turnoff gives its
figure. Sensitivity kept for the record: with every device as one instance (the first cut)
the same bench reads 0.78 ps at ss_cold and 0.65 ps at ff_cold, and 0.12 ps at ss_cold with
the length offsets switched off.

LO phases overlapping at ff_cold under mismatch
-----------------------------------------------
Timed at each switch's own threshold, the first-cut driver left a mean gap of 2.5 ps
between adjacent phases at ff_cold but an overlap of 0.5 to 0.6 ps at four sigma, because
its turn-off sigma there was 0.65 ps. The fixed 0.75 V crossing of the first bench had
reported a gap of 3.2 ps and hid this.
Fix: the split first-stage PMOS above. With the second stage still one instance, the
four-sigma gap at ff_cold was then 1.6 to 1.9 ps. The second-stage split of the next entry
sets the present figure (row lodrv_gap).

LO driver at the crossed corners
--------------------------------
With only its first stage split, the driver missed two rows at the crossed corners:
a turn-off sigma of 0.32 ps at ff_hot_low (ff, 1.08 V, 85 C) and a four-sigma gap of
-0.05 to +0.2 ps at fs_cold (fs, 1.32 V, -40 C). Runs with mismatch on one group of devices
at a time showed the second-stage PMOS, drawn as one instance, as the cause of both. At
ff_hot_low it still conducts while the NMOS pulls the gate down and gave 0.20 ps of the
turn-off sigma (0.05 ps at ss_cold), and at fs_cold it alone set the turn-on sigma that
took most of the gap.
Fix: the second-stage NMOS is drawn as two stripe groups and the PMOS as four, 4 more
instances per driver and 1.5% more current. The turn-off sigma is 0.28 to 0.29 ps at
ff_hot_low and 0.24 to 0.26 ps at ss_cold, and the four-sigma gap 0.9 to 1.2 ps at fs_cold and
2.3 to 2.5 ps at ff_cold (schematic driver, two seeds of 50 copies each). A second
attempt, with the first-stage NMOS split too and the PMOS in three groups, read 0.30 ps at
ff_hot_low and was not taken.

OTA common-mode loop with a positive inner loop
-----------------------------------------------
With every first-stage load on the CMFB net, the loop gain broken at `cmc` started at
180 degrees at DC at every corner. With `cmc` held, a positive common-mode loop remains: the
output common mode reaches the inputs through the feedback resistors, the PMOS tail's
output conductance turns it into a tail current change, and the first stage carries it back
to the output, with a gain of about 5 at tt.
A first fix let 75% of the first-stage load track the tail through a replica input pair,
but a residual gain of about 3 remained at ss_cold and ss_hot, so the margin read at `cmc`
was not a valid phase margin there.
Fix: the second OTA self-biases its first-stage loads from the first-stage outputs through
two 20 kohm resistors, and the second-stage NMOS mirror them, so the first stage has little
common-mode gain. With `cmc` held the inner loop is at most 0.21 (BB1, ss_cold), and the OTA
has 17 MOS devices instead of 29.

OTA second cut, CMFB and compensation
-------------------------------------
A diode-loaded CMFB driving the output pull-downs had a gain of about 1 and left the output
common mode at 0.352 V. A five-transistor CMFB with 1 pF from its output to each OTA output
replaced it. With 80 kohm first-stage sense resistors the BB1 common-mode margin fell to
50 degrees at ff_cold, because the pole at their midpoint moved into the loop's band, so
they are 20 kohm. A 2.5/0.3 um CMFB mirror gave 6.3 mV of common-mode error sigma, so the
mirror is 4/1.5 um, where its Vgs also matches the CMFB output level.

OTA common-mode error of 30 mV
------------------------------
A resistor-set CMFB gain that was too low, and load fingers of 5 um against reference
fingers of 2.5 um (an 11% ratio error), left 30 mV of output common-mode error.
Fix: equal finger widths and the tracking reference.

Summing stage phase margin of 34 degrees
----------------------------------------
The 0.33 pF input capacitance of the OTA against the 5 kohm of Rf and Rin in parallel put a
pole near crossover.
Fix: a 0.34 pF capacitor across Rf, which gives 69 to 77 degrees.

Bias mirror errors of 10 to 17%
-------------------------------
In weak inversion (gm/Id of 10) the bias mirrors were very sensitive to drain voltage, and
their outputs sat about 0.3 V above the diode. They read 10% high at tt and 17% at ff_cold.
Fix: gm/Id of about 6, which gives +-6%.

Summing stage polarity
----------------------
The summing stage's feedback (outn to inp, outp to inn, inputs ap and bp on inp) gives
out = (a + b)/2, while the receiver took its outputs crossed for -(a + b)/2. The first
receive run showed out1 at 161 degrees from (VA - VC)/2.
Fix: the summing outputs are taken straight.

Whole-receiver transient too slow
---------------------------------
The first whole-receiver transient at tt ran at about 6 CPU seconds per simulated
nanosecond with gear integration and reltol of 1e-4, so a 200 ns transient took about
20 CPU minutes against the plan's cap of 4. Device evaluation was 87% of the time, and the
six OTAs held 174 of the 273 MOS devices.
Fix so far: trapezoidal integration with reltol of 1e-3 (about 2.4 times fewer time steps
and iterations), and the 17-device OTA (201 MOS devices in the receiver instead of 273).
A transient still takes 291 CPU seconds at tt and 349 at ss_cold with fLO = 1.5 GHz, over
the cap.

Noise estimate counting the LNA's baseband noise
------------------------------------------------
The first version of the noise bench took the whole output noise of the static-LO run at
4 MHz as baseband noise and reported 8.8 dB at tt. With the LO static, the switches pass the
LNAs' own 4 MHz noise (mostly their gate bias resistors) straight into BB1, while the
running LO, which has no DC term, moves it up to fLO.
Fix: only the baseband stages' and the bias block's parts are taken from that run.

Noise figure referred to the corner's temperature
-------------------------------------------------
The nf bench took the source resistors' noise from .noise at the corner's own temperature,
because ngspice evaluates every resistor at the circuit temperature, while a noise figure
refers to a source at 290 K. The excess noise factor was divided by 358/290 at ss_hot and
multiplied by 290/233 at the cold corners, so the estimate read 5.87 dB at ss_hot where it
is 6.57 dB, and 0.1 dB low at tt (5.66 against 5.77 dB). The tests of the measurement
checked its parsing, grouping and folding weights, but no known answer away from 290 K.
A matched 3 dB pad at 85 C into a noiseless load, which has F = 1 + (L - 1) T / T0 =
2.23 (3.49 dB), read 3.01 dB through the bench's deck.
Fix: the noise deck gives the RF source resistors dtemp = 16.85 C less the corner's
temperature. The resistor's own temp= does not work for this, because ngspice 45 does not
take it into .noise (temp=16.85 at 85 C read 317 K). The pad now reads 2.56, 3.09 and
3.49 dB at -40, 27 and 85 C, and the circuit is unchanged (``signoff sim
signoff/quosix.toml nf`` on commit e074f59: 5.77, 5.03, 6.57 and 4.89 dB at tt, ss_cold,
ss_hot and ff_cold).

Start-up with the RF pins open
------------------------------
The first start-up bench left the RF pins on 1 Mohm. At ff_cold the LNA pair then swung
between two states (pins at 0.01 and 0.3 V) for microseconds, and the LNA common-mode error
read 42 mV 2 us after the start. The cross-driven inverters close a loop between the two
pins, which the source resistance damps.
Fix: the bench feeds the pins from the 2 x 50 ohm source, DC blocked, as every bench must,
and the LNA then settles within 1 us at every corner. The LNA needs a source impedance on
its pins: an open input is outside its operating conditions.

Extracted core ten times the schematic's devices
------------------------------------------------
Magic writes every gate stripe of a multi-finger device as a transistor of its own. The
drawn core came out with 644 MOS devices (24 of them shorted dummies) where the schematic
has 62, which would make every whole-receiver transient several times slower.
Fix: ``make extract`` merges the stripes of each transistor again (same model, length,
gate, bulk and channel nets), summing widths, finger counts and junction areas, and drops
the shorted dummies (``quosix/extracted.py``). The wiring capacitance is kept as Magic
gives it, and signoff holds the merged netlist to the schematic and to Magic's capacitance.
Merged stripes share one mismatch draw, which is the pessimistic side.

Magic stalled on a tall tap strip
---------------------------------
With 2 um tall substrate and n-well tap strips along the device rows, Magic's extraction of
the core ran for over 12 minutes without finishing. The strips are 1 um tall.

Layout rules that the DRC run did not show
------------------------------------------
Two rules of the kit's layout rules (SG13G2 Layout Rules, sections 5.25 and 7.2) were
broken in the core of commit d587476 while its DRC passed (figures from the layout script's
own checks of both rules, drawn geometry). The four LNA output buses, 6 um TopMetal2 lines
running side by side for over 200 um, were 3 um apart, where TM2.bR asks 5 um beside a line
wider than 5 um over a run of more than 50 um. The mixer quads had substrate taps only at
their two ends, 44.8 um apart, so parts of the two middle switch stripes of each quad lay
up to 20.5 um from a tie, where LU.b asks that every part of N+ active lie within 20 um (12
places). The kit's deck, as run by ``run_drc.py`` on tables latchup and topmetal2, reported
neither: its LU.b passes an active shape when any part of it is near a tie.
Fix: the buses are 5 um apart (11 um pitch), and each quad has a 1 um substrate tie strip
along its bus side, 3 um from the switches and joined to both end taps, so that no part of
a switch lies more than about 10 um from a tie. ``layout/core.py`` checks both rules as the
rule table words them and stops on a miss; ``tests/test_layout.py`` builds the core with
each of the two old drawings as a deliberate test bug and finds the three gaps and the 12
places again.

Input match missed at low supply
--------------------------------
Stretch row s11 reads -8.5 dB at ss_hot and fLO = 1.5 GHz in the receiver, and -8.9 to
-9.3 dB at the three crossed corners at 1.08 V, against -10.8 dB for the LNA pair alone on
a 25 ohm test load. The cause is the load on the LNA outputs. Through Cc and the switches
each drain sees 64 to 87 ohm with 20 to 47 ohm of capacitive reactance at ss_hot (about three
times the test load, a third of it from the BB1 inputs at the 20 MHz offset, the rest from
the switch on-resistance and the gaps between phases). The larger drain swing raises the
Miller capacitance of the cross-driven common-source gates from 0.79 to 1.03 pF per pin,
and through Ca/Cb lowers the common-gate conductance from 14.2 to 12.4 mS. The same LNA
with the receiver's measured drain loads reads -8.6 dB. Cc (5 to 20 pF) moves it by less
than 0.1 dB. An extra DC return of 300 to 500 ohm per pin reaches -10 dB but costs 1 to
1.6 dB of gain and adds noise.
Attempt: Ca cross-coupled to the opposite drain and raised to 122 fF reads -10.2 dB at
ss_hot and 1.5 GHz, with 0.2 dB more gain, but the noise figure estimate rises from 5.67 to
5.76 dB at ss_hot (with the source's noise taken at 85 C, see Noise figure referred to the
corner's temperature), so it was not taken and the row stays missed. All figures are from the
schematic before the core was drawn.

Nominal HR3 floor of the trapezoidal integration
------------------------------------------------
With the LO driver's second stage in stripe groups, the receive run at tt with nominal
devices read an HR3 of 53.2 dB, where the same circuit had read 105 dB before the split and
reads 83 to 117 dB at the other corners. The same 200 ns deck with gear integration (reltol
of 1e-3) reads 103.1 dB, with the same gain to 0.001 dB, so the trapezoidal integration sets
a floor near 53 dB at tt that depends on where its time steps fall on the LO edges. A floor
adds to a mismatch residue as a vector, so it can hide a failing sample as well as a
passing one.
Fix: damped trapezoidal integration (``xmu=0.45`` in the spice options of every
simulation), with KLU in the transient decks. The same deck then reads 102.5 dB at tt, which
"Settling read as tone" below shows to be a settling figure. Gear was not taken because it
costs about 1.5 times as much.

Smooth LO sources in the whole-receiver transients
--------------------------------------------------
A pulse source sets a breakpoint at each corner of its edges, and ngspice restarts its step
after each one, so a quarter of the receive transient's steps were under 5 ps. The LO pulses
were replaced by smooth periodic windows of time (B sources, tanh edges of the same 20 ps
from 10 to 90% and the same 50% points, through the same 50 ohm). At tt (damped
trapezoidal, KLU, 200 ns runs, started by hand on copies of the deck that ``signoff sim``
wrote for the receive bench, extracted core, after commit 38ef46f) the run took
630 CPU seconds against 681 s with the pulses, but its nominal HR3 fell from 102.5 to
57.6 dB with the gain 0.007 dB lower. Gear at reltol of 1e-4 on the same smooth deck read
86.6 dB. Without breakpoints, each phase's edges fall on other time steps, so the
integration's error differs from phase to phase and no longer cancels in the summing
stage; with the pulses every sixth of an LO period has the same 19 steps.
Fix: the pulses stay (``benches/lo_run.inc``), and the saving came from the settling time
instead (next entry).

Settling read as tone
---------------------
The 200 ns receive runs measured each output by a single-bin DFT over 100 to 200 ns, after
100 ns of settling. Moving that window earlier in the same runs (the damped runs of the
previous entry, with pulses) lowered the nominal HR3 by
5.3 dB for every 10 ns (70.5 dB with 40 ns of settling at tt), and it was still rising at
100 ns. The tone's own start-up transient is the cause: each first stage carries about
1 mV of third-harmonic signal at its output (first-stage HR3 of 42 dB), whose start-up
decays with the 16 ns BB1 pole, and what the summing stage leaves of it at out1 is about
1 mV at 10 ns and still a few uV at 100 ns, against a steady tone of well under 1 uV. The DFT read
that tail as tone, so the nominal HR3 of 102.5 dB at tt was itself a settling figure.
Fix: each baseband tone is fitted over the window (``measure.settled_tone``: mean over one
LO period, then least squares with a constant, the tone and its harmonics and two decays
of 5 to 40 ns), which reads 113.8 dB at tt from 40 ns of settling on, so the runs last
140 ns. The gain moves by 0.003 dB against the DFT of the 200 ns run.

Mismatch samples read through the integration
---------------------------------------------
With damped trapezoidal integration at reltol 1e-3 and the steps left to the truncation
error (at most 25 ps at 1 GHz, 140 ns runs, hand runs as above on the decks that
``signoff sim`` wrote with two samples), the nominal runs read 113.8 dB at tt, but the two mismatch
samples at tt read 56.9 and 61.7 dB where gear at reltol 1e-4 on the same decks read 65.2
and 58.9 dB. The gain at ss_cold and 1.5 GHz was 0.089 dB under gear's. In a nominal run
every phase sees the same steps, because the pulses' breakpoints restart them at the same
instants, so the integration's error is the same for every path and cancels; with
mismatch the steps differ from path to path and the error stays, at about the level of the
mismatch residue itself. Damped trapezoidal at reltol 1e-4 read 65.0 dB for the first
sample, at 2.4 times the CPU time.
Fix: the third-harmonic run takes steps of at most 5 ps, which read 65.2 and 58.8 dB
(0.04 and 0.09 dB from gear) and a gain within 0.001 dB of gear at tt; the tone run takes
steps of at most a hundredth of the LO period (within 0.005 dB of gear's gain at tt). At
10 ps the first sample's third-harmonic run was still 1.2 dB off.

Looser tolerances
-----------------
trtol=14 on the 140 ns receive deck at tt (hand runs as above) cut the time points by 9% and the CPU time by
2%, and read a nominal HR3 of 66.8 dB with the gain 0.05 dB low. chgtol=1e-13 cut the CPU
time by 13% but moved the gain by 0.02 dB and the supply power by 0.7%, a sign that the
charges are no longer resolved. abstol=1e-10 with vntol=1e-5 changed nothing. None was
taken.

Model gain over the transistors' by 1.3 dB
------------------------------------------
The first agreement run (tt, fLO = 1 GHz, ``signoff sim`` on the working tree before commit
5d0bd69, extracted core) read a model gain of 30.97 dB against 29.69 dB from the transistor
receiver, over the row's 1 dB. The model took each path's current from
a static AC run with one phase held high, where the BB1 input meets the LNA current with its
RF impedance only. In the running receiver the switches move the BB1 input voltage at the
10 MHz offset (96 ohm of input impedance at tt) back up to fLO on every LNA node, so each
LNA's current meets about (0.46 + 0.26j) times that impedance more, and the LNA node keeps
more of it.
Fix: the core bench runs the first phase once more with 20 ohm in series with each BB1 input
pin, which gives the impedance around each LNA's output loop, the baseband bench measures
BB1's input impedance at 10 MHz, and the model divides the fLO current with the translated
impedance in the loop (``doc/model.rst``). The same run then reads 30.16 dB, 0.48 dB over
the transistors.

Model bench of hours: nodesets in a deck of many cores
------------------------------------------------------
The core bench with 20 extracted cores in one deck took about a minute per AC analysis. Each
analysis finds its operating point again, and without a start it takes about 400 iterations
of gmin stepping; started from the first run's node voltages (.nodeset) it takes six, but
ngspice then spent 8.5 s per iteration loading the matrix against 7 ms for a deck of four
cores: the time per iteration grows with the square of the number of nodesets.
Fix: the core and baseband decks run in batches of five copies, each from its own first
operating point and with a seed of its own (the header's seed times 1000 plus the batch
number and one), so that the batches do not draw alike. A model run takes about 4.5 minutes
at ss_cold.

Model against the transistors with one LO edge moved
----------------------------------------------------
With lo2p's turn-off moved 5 ps alone at ss_cold and 1.5 GHz (gear, extracted core, three
hand-started runs of the edges bench on the working tree of commit 5d0bd69), the transistors
read 38.9 dB of HR3 and the model 36.5 dB, 2.4 dB apart against the 1 dB asked; with the
turn-on moved alone the transistors read 51.0 dB where the model sees no effect. In both
cases the transistors keep out3, so their error sits in stage A, which neither window rule
predicts. A first pair of runs with the receive bench's trapezoidal integration read 38.97
and 51.1 dB; the gear runs replaced them, since that integration has a floor near 53 dB.
That check fed the model the pulse's shift, where a moved pulse moves both switch instants of
its phase, and compared the summing outputs, which cannot place an error of the pattern
(1, -1, 1) over the stages. The edges bench now reads the switch instants in its own run and
compares the residue that the moved edge adds to every stage and output. It still misses
(``doc/model.rst``, Checks against the transistors), and stands in the pending list.

Model population against the receiver's own Monte Carlo
-------------------------------------------------------
Held against Monte Carlo runs of the whole transistor receiver, the first model's median HR3
sat about 7 dB under the transistors' at ss_cold and 1.5 GHz and 1.8 dB under at tt and
1 GHz, and its first stage 2 to 5 dB under. Fed one term at a time, the model showed three
causes on the pessimistic side: path errors kept whole by their own path (entry above), the
third-harmonic residues left unloaded by the BB1 input (entry above), and nominal
admittances taken from the mean of 20 mismatched cores, which put the nominal receiver at
67 to 77 dB. The window share alone moves the other way.
Fix: the three terms and the measured window rule (``doc/model.rst``). With 20 fixed-seed
transistor samples at each point (``make montecarlo``) the model now holds at tt, and at
ss_cold its median lies 1.8 dB under the transistors' interval, still on the safe side;
that gap stands in the pending list.

Model path errors taken from a static LO
----------------------------------------
The model took each path's own error (mostly its switches' on-resistance, which divides the
LNA current against the LNA node) from the static core bench, as a loss of that path alone.
In the switching receiver a path with more on-resistance leaves more charge on the LNA node
at its turn-off, and the next path takes it. With the two switches of LNA 1's path on lo2p
made 2% narrower (ss_cold, 1.5 GHz, the per-path deck with ideal BB1 grounds, run by hand on
the working tree before commit d45ea77), the static bench reads a 1.25% error of that path at
3 fLO, while in the switching receiver the path keeps 0.55 of it (0.54 - 0.10j) and the next
path takes 0.35 of it with the opposite sign (-0.33 + 0.11j). Kept whole, the paths' term
alone put the model's median HR3 at ss_cold and 1.5 GHz under the transistors' whole median.
Fix: the per-path deck measures that split at every corner, and the model passes the part
to the next path (``doc/model.rst``, Path errors in the switching receiver).

The BB1 input loading on the fundamental alone
----------------------------------------------
The first model divided each path's fLO current with the BB1 input impedance that the
windows move up to fLO, as one impedance per LNA found for equal LNA currents (0.46 + 0.26j
and its conjugate times z_in), and left the third-harmonic currents unloaded. The two LNAs'
impedances then differ, which does not fit the equal currents it started from, and a
third-harmonic residue at the offset meets the same BB1 input as the signal does.
Fix: the stage currents of both tones go through one matrix, (1 + z_in B)^-1, with B from
the windows at fLO and 3 fLO and each LNA's loop impedance at both (``doc/model.rst``). With
ideal windows the signal meets (6 / pi^2) z_in in series with its loop. At 3 fLO the loading
acts on the pattern (1, -1, 1) over the stages, which the summing stages cancel, so it moves
the first stage alone (``doc/model.rst``, The BB1 input seen from the LNAs).

Whole run over its bound of 60 minutes
--------------------------------------
With the model, its fault and the agreement runs, ``make test`` on commit 3cddebc took
61 min 53 s on 8 cores. The last row was the stability bench at ff_cold, 7.8 minutes alone at
the end, because each AC run with lo1p held high found its operating point by gmin stepping.
Fix: the stability and noise benches start every analysis from the first operating point's
node voltages; the run of b7bac88 took 49 min 10 s with every figure the same.

LNA bias from one short diode per LNA
-------------------------------------
Each LNA set its CS gates, and fed its CG replica, sink bias and CMFB tail, from its own
PMOS diode of 2.8/0.13 um, and the feeds were 0.13 um long at other drain voltages than the
diode. A hand-run deck of 20 schematic cores with their bias blocks and BB1 stages at ss_cold
(one LO phase held high, AC at 4.5 GHz, the ratio of the two LNAs' path currents), with the
mismatch of one group of devices drawn at a time, put 2.2% of the LNA pair's gain sigma at
3 fLO on that diode and 1.1% on the bias block's two 50 uA mirrors, and gave the CG devices
305 uA against 400 uA with a sigma of 54 uA. Fix: one CS reference diode and one feed diode
(L = 2 um) in the core, shared by both LNAs and drawn between their interleaved CS stripes,
so that neither the diodes nor the bias block's mirrors tell one LNA from the other; every
feed at L = 2 um. The same deck then read 0.78% at ss_cold.

Long feeds in triode at ss_cold
-------------------------------
The first long feeds were 4/1 um from an 8/1 um diode. At ss_cold the CG replica sits at
vcg = 0.81 V, which leaves the CG feed 0.27 V, and at that width its Vdsat was 0.27 V: the
feed ran at -3 mV of margin and the CG current fell to 338 uA (hand-run operating point of
the schematic core). Fix: feeds of W/L 20 (40/2 um, 10 um fingers), whose Vdsat is 0.15 V;
the CG current is then 371 to 424 uA over the corners on the extracted core (`op` bench).

Lower overdrive in the bias block's mirrors
-------------------------------------------
Four times the width on every NMOS mirror of the bias block (and, in a second try, eight
times at L = 2 um) raised the saturation margins of its outputs, but the mirrors then copied
the reference 7 to 9% high at tt, because at the lower overdrive their current follows the
difference between the outputs' drain voltages and the diode's (hand-run operating point of
the schematic). Not taken: the mirrors keep their overdrive, as the reference's comment
says, and the CG current stays within 10% (`op` bench).

Widening xmnp alone
-------------------
xmnp mirrors xmn0, so its overdrive, and with it its Vdsat, is xmn0's whatever its width;
wider, it only carries more current into the PMOS diode, whose Vsg then rises and takes
xmnp's drain lower still. Its margin comes from that diode's Vsg. Fix: the PMOS diode and its
two mirrors at twice the width (10 um), at 25 uA as before. The references then read 2% high at tt, from
the mirrors' drain voltages, and R1 of each was shortened by 2%: 0.250 and 0.600 V at tt,
0.247 to 0.250 and 0.589 to 0.600 V over the corners (hand-run operating point of the
schematic); xmnp has 108 mV at ss_hot on the extracted core (`op` bench).

The CS devices' length draws
----------------------------
With the shared diodes, the model bench at ff_cold on the extracted core (the LNA devices
each one instance) read an LNA pair gain sigma of 1.69% at 3 fLO against the 1.5% aimed at.
In the hand-run deck above at ff_cold, leaving the CS devices' mismatch out took the sigma
from 2.1% to 0.7%: the kit's one length offset of 2 nm per instance, 1.5% of 0.13 um, on a
140 um device. Fix: the CG, CS and sink devices are written as one instance per drawn stripe
group (two each), as the README's rule asks of a device whose length mismatch sets a row, and
`make extract` writes the merged extracted devices as those instances
(`doc/design_review.rst`, case 21, gives both figures).

Vias of one net too close in the LNA channel
--------------------------------------------
With the shared bias diodes in the middle of the PMOS row, a strap from the NMOS row and one
from the PMOS row reached the same drain track 0.155 um apart, and the next placement 0.465 um
apart: a Via2 of 0.345 um and a Metal2 notch of 0.205 um (KLayout DRC on the core). The
PMOS row's placement only kept straps of different nets apart. Fix: straps of one net are
kept at least 0.5 um apart as well (`layout/core.py`, pmos_shift).

The s11 stretch row with a lower common-gate current
----------------------------------------------------
With the CG current held within 10% over the corners, one attempt at the s11 stretch row
lowered it from 400 to 332 uA (the replica feed 33.2/2 um in place of 40/2 um), to raise the
real part of the input impedance toward 100 ohm. On the extracted core at ss_hot (`signoff sim
signoff/quosix.toml s11 --corner ss_hot --at flo=...` on a copy of the working tree) the real
part at 1.5 GHz barely moved (71.5 against 69.6 ohm) while the input grew more capacitive
(-68.9 against -63.6 ohm): s11 read -7.88 dB at 1.5 GHz and -9.52 dB at 1 GHz, against
-8.20 and -10.05 dB at 400 uA (``make test`` on 3474141), and -12.6 dB at tt and 0.5 GHz
against -13.5 dB. The real part is set by the
loading of the LNA outputs more than by the CG devices. Not taken; the row stays open in
`signoff/pending`.

Slicer as a NOR of the clock and the inverted select
----------------------------------------------------
The first slicer was a NOR2 of the clock and the inverted select line, with a 20 um clock
NMOS and 40 um clock and select PMOS in series. At ss_cold with the clock at 4.5 GHz its
output stayed under 0.1 V: the select inverter took about 60 ps, and the series PMOS pair
gave about 1.5 mA into the driver's 0.5 pF input, so the 111 ps pulse never formed.
Fix: the select line feeds the clocked PMOS's source through a buffer in the slicer (see
below), so the pull-up is one clocked device and a header.

A small slicer gate and a tapered buffer
----------------------------------------
A small NOR followed by two inverters with a fan-out of about three took 50 to 65 ps per
stage at ss_cold, where the switching threshold is about 0.6 V of a 1.08 V supply, and the
111 ps pulse died inside the chain (0.26 to 0.32 V at its end). The taper would also have
put about 0.5 pF per slicer at fLO, so it saves no power.
Fix: none at this size. The pulse must be formed by devices that switch the driver's input
directly, so the clocked stage drives the driver.

A wide select PMOS in the NOR
-----------------------------
With the NOR's select PMOS at 200 to 320 um, the inverted select line took over 100 ps to
rise after sel fell, and the next clock half that the slicer passes put a 0.3 to 0.48 V
pulse on its output.
Fix: the clocked PMOS takes its source from a node that the select buffer also pulls low,
so the source falls with sel.

Turn-off skew of a 40 um clock NMOS
-----------------------------------
With the clock NMOS at 40 um (40 groups) the turn-off sigma was 0.470 and 0.385 ps
(samples 1 and 2, ss_cold, 4.5 GHz) against the row's 0.3 ps. The slicer's own fall took
47 ps and its skew 0.19 to 0.26 ps.
Fix: 80 um, which halves the fall into the driver's input.

The select line as the clocked PMOS's supply
--------------------------------------------
A slicer whose clocked PMOS takes its source from the select line itself met both timing
rows at ss_cold and ff_cold with an ideal select source (0.269 and 0.241 ps, gap less four
sigma 2.5 ps at ff_cold), but the select line then carries the driver's input charge: 10
ohm in series with it stopped every pulse at ss_cold and 4.5 GHz, and a converter output
of that strength would itself draw more than the generator's budget.
Fix: the slicer holds its own header (240 um PMOS) driven by a select inverter, so the
select line sees a 36 um gate.

Slicer header at the slow corner
--------------------------------
With its own 240 um header the slicer meets the timing rows at tt with a 3 GHz clock, but
at ss_cold with the clock at 4.5 GHz no switch reaches its threshold, even with the select
line rising on the clock edge before the opening one (select delay 0) and with the header
and clocked PMOS widened to 480 and 160 um: the select inverter, the header and the series
clocked PMOS do not charge the driver's input within the 111 ps half period.
Fix: none yet. The slicer_turnoff row stands in signoff/pending.

Trip-point inverters in the clock buffer at ss
----------------------------------------------
At 1.08 V and -40 C a self-biased inverter at its trip point carries only about 2 uA per
um (both thresholds near 0.52 V), and its gain at 4.5 GHz is 0.37, so ck does not follow
the pins above about 1.5 GHz at ss_cold or ss_hot. Three AC-coupled self-biased stages work
at tt and ff_cold. A CML preamplifier ahead of them gave a gain of 1.4 at 1.08 V, and a
mirror-loaded converter in the clock path gave fast falls and slow rises, so neither was
kept.
Fix: none yet. The divider rows at the top of the band stand in signoff/pending.

Keepers in the clock buffer
---------------------------
Cross-coupled keepers at a quarter of the second stage latched the two sides, and ck
stuck. Fix: the keepers sit later in the taper at a twentieth of their stage.

Clock taper of fan-out four
---------------------------
A taper of fan-out four to five to the slicers reached only 0.46 to 1.23 V on ck at tt
with the clock at 4.5 GHz, because its edges took about the half period.
Fix: a taper of fan-out two to three.

Latches at 2 um
---------------
CML pairs of 2 um ran at about 0.2 V of overdrive, steered only 71% of the tail and barely
regenerated. Fix: 4 um pairs, 1.2 kohm loads and 300 uA tails; at ss_hot the ring still
settles in 000 with 0.09 V of swing from ideal clocks, which is not fixed yet.

NOR reference below the low level
---------------------------------
A replica half-tail that did not match the tails' ratio put the NOR's reference below the
latch's low level, and the ring stuck at 000. Fix: the replica carries exactly half a tail
through a copy of the load.

Slow converters
---------------
The first converters (1 um pair, 2 um mirror, 50 uA) added 150 to 230 ps. Fix: 400 uA and
a 12 um mirror, 52 ps at tt.

Select lines one period late
----------------------------
The select path (latch, converter, its two inverters and the slicer's select inverter and
header) takes about 190 ps at tt, so with ck and the divider's clock from one point each
select line rose after the clock edge that should open its slicer, even at tt with the
clock at 3 GHz, and the drivers barely switched.
Fix, in part: ck and ckb pass four slow inverters more than the divider's clock, so the
select lines lead the slicers' edges (see Slicer clock delay for what that leaves).

Recovery states lost at start-up
--------------------------------
The recovery bench sets each ring state by initial conditions on the latches, but the
AC-coupled clock buffer needs about 1 ns before ck follows the pins (2 ns from a pulse that
starts at one level; a trapezoid from its 0 V mean halves it), and in that time the correct
ring scrambles most start states: at tt only 000, 001 and 010 are still seen at the first
regular clock period. With the fault (no self-correcting term) the states survive, because
the ring is then a shift register.
Fix: none yet. The states must be forced until the clock runs, and released on a clock
edge.

Slicer clock delay
------------------
Four slow inverters (L = 0.26 um, the last into the taper's 56 um stage) put ck 300 ps or
more behind the divider's clock at tt: the select lines then rise 290 to 320 ps before the
clock edge that opens their slicer and fall 24 to 38 ps after it, so each header turns
off while its slicer's output is still rising. The generator counts in order at tt with a
3 GHz clock, but the pulses on the switch gates are 69 to 100 ps wide and their
boundaries sit up to 20 ps from their sixth of the period, and the receiver's HR3 reads
25.8 dB. At ff_cold with a 1.5 GHz clock the select lines lead by more than the half period
and the divider bench counts 184 pulse errors. Two slow inverters moved the select rises
to 91 to 226 ps before the opening edge, but the slow stages also pulled ck's duty to 64%
and the master with the NOR input arrived 75 ps after the others, so lo1p's pulse was 30 ps
wide.
Fix: none yet. The six select paths differ by up to 135 ps, which one clock delay cannot
centre within a half period; the select lines must be retimed next to the slicers, or the
latches' outputs matched.
