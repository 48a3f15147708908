Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete failing cases through
it, and again later on a second reading of the plan and the specification. The first whole
receiver was then reviewed as netlists, with its LO driver bench rerun at ss_cold (cases 11
to 16), the signed-off receiver once more (cases 19, 20 and 24), its faster transients and
the model against the receiver's own Monte Carlo (cases 25, 33 and 34), and its bias (cases
21 to 23 and 26). This table keeps each case that held, what was changed, and the run that
now covers it. Cases 27, 28, 31 and 32 concern the LO generator variant, whose first cut
leaves cases 27 and 28 open; cases 29 and 30 concern the third-order baseband, which is
not built yet. Case 36 concerns the noise measurement, and case 37 the drawn core's layout
rules. Commands are run from the project root.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With 1 ps of LO delay skew sigma per phase, HR3 at the 1st percentile is 30 to 34 dB at
       1.5 GHz. Every phase feeds two first stages with the same third-harmonic sign, so the
       summing stage does not cancel skew, and one mismatch sample can miss 40 dB at 1 GHz.
     - blocks hr3 and hr3_model
     - Skew budget, now set on the edge that counts (case 11): turn-off sigma of at most
       0.3 ps per phase at ss_cold and 1.5 GHz, short driver chains. The drivers reach
       0.24 to 0.26 ps.
     - Row lodrv_turnoff (50 driver copies, two seeds), rows hr3 (two samples at every
       corner) and hr3_model (the model's 1st percentile of 1,000 drawn receivers at every
       corner, 47.1 to 49.5 dB, worst at 1.5 GHz)
   * - 2
     - The stability deck at DC sees the LO idle. With the LO running, each LNA output is
       switched into a BB1 input, which moves the LNA CMFB pole, and the Ca/Cb loop is worst
       the other way round, so one LO state can hide a ringing loop.
     - pm_lna_cm and pm_bb1_cm could pass while the circuit rings
     - Every loop is measured with all phases low and with lo1p held high, over every BB1,
       SUM and LNA instance, and the worse figure is printed.
     - ``stability`` bench (Tian's method on a probed copy of the netlist), rows pm_* and
       gm_lna
   * - 3
     - A model that takes each switch's own pulse misreads HR3 by 3 to 6 dB at 1.5 GHz,
       because the LNA current waits on its node through the gap between phases and goes to
       the next path.
     - hr3_model and agreement unreliable
     - The model's conduction windows follow the charge on the LNA node, with the share of
       the gap measured at every corner (cases 9 and 19), and its stage currents take the
       BB1 input impedance that the switches move up to fLO and 3 fLO (``doc/model.rst``).
     - Rows hr3_model and agreement (figures in the README, Results), ``make modelcheck``
   * - 4
     - With the RF pins at 0.15 V, the DC return allowed by the LNA current was 40 ohm per
       pin, which adds 1.23 to the noise factor.
     - costs NF margin
     - RF pins at 0.25 to 0.3 V, and the LNA now runs its common-gate device at 0.4 mA on a
       640 ohm return per LNA (320 ohm per pin for the pair). Its share of the noise factor
       is listed by the noise bench.
     - ``nf`` bench (lists the source, DC return and device shares, and fails when an LNA
       rppd makes no thermal noise)
   * - 5
     - The rows imply 35 whole-receiver transients per run, not 19, so at 4 to 8 CPU minutes
       each a run takes 35 to 60 minutes on 8 cores.
     - costs CI time
     - 140 ns transients with the fitted tone (200 ns before). Their CPU time is recorded in
       the README (CPU time), and the transients stand in ``signoff/pending``.
     - ``make cputime``, recorded in the README
   * - 6
     - A driver chain of 1.5 times the switch load gives gate edges of 73 to 122 ps against a
       111 ps slot at 1.5 GHz.
     - costs gain at 1.5 GHz
     - Chain of about 2.5 times. The drivers reach the full rail and stay above 0.9 V for
       63 to 90% of the slot at every corner.
     - ``lodrv`` bench at ss_hot and ss_cold, row power
   * - 7
     - The noise budget added dB instead of noise factors.
     - minor
     - Noise factors are added.
     - ``nf`` bench
   * - 8
     - The phase-map sentence read as LNA 1 on two adjacent phases and LNA 2 on the third,
       which gives a half-duty waveform with 9.5 dB of first-stage HR3.
     - minor
     - The phase map follows the plan's table exactly (``circuits/quosix_core.sp``).
     - ``receive`` bench figure hr3_stage1_db, and the planted fault
       ``tests/faults/mixer_wrong_phase.patch`` (row phase_map)
   * - 9
     - One path opens and the next on the same LNA node closes about 20 ps later. The charge
       that the LNA puts on the node in the gap goes to the next path, so a window boundary
       is the earlier path's turn-off. Taking the next path's turn-on instead reads about
       46 dB where the true HR3 at the 1st percentile is about 37 dB, with 0.35 ps of
       turn-on and 1 ps of turn-off sigma at 1.5 GHz. A check with one whole phase delayed
       moves both edges and cannot show the difference.
     - hr3_model could pass a failing design
     - Rule for the model: each window ends at its path's own turn-off wherever a gap
       exists, and takes a measured share of the gap before it (case 19). The model is
       checked against transistors with the pulse's end or start moved, at ss_cold and
       1.5 GHz (``doc/model.rst``).
     - ``make modelcheck`` (the ``edges`` bench), results in ``doc/model.rst``
   * - 10
     - The BB1 and SUM inputs take their common mode from their own outputs. If vdd comes
       up before iref, the second-stage PMOS loads pull the outputs up, the inputs follow,
       the PMOS input pair turns off and the outputs stay near vdd. A CMFB on the first
       stage alone cannot recover, and one supply ramp that happens to settle hides it.
       The first OTA did latch at 1.19 V at tt in this case.
     - blocks startup
     - The OTA has a recovery path that works with its input pair off. The startup bench
       runs three cases: supply and iref ramped together, iref 1 us after the supply, and
       every OTA output starting at vdd.
     - ``startup`` bench, rows startup, startup_iref_late and startup_outputs_high
   * - 11
     - The LO driver bench read a turn-off sigma of 0.83 ps at ss_cold and 1.5 GHz, which
       gives about 37.6 dB of HR3 at the 1st percentile at 1.5 GHz. The documents quoted
       0.55 to 0.59 ps, the sigma of the mean of the rise and fall delays, which hides the
       edge that counts.
     - hr3_model fails by about 2.3 dB
     - The bench times each switch by its own drain current at the corner's threshold and
       prints turn-off and turn-on sigma per mixer path. The first-stage PMOS is drawn at
       L = 0.2 um as eight stripe groups and the second stage in stripe groups too: 0.24 to
       0.26 ps at ss_cold (schematic driver, the core's extracted LO line as its load). The
       first-cut driver reads 0.78 ps in the same bench.
     - Row lodrv_turnoff, ``signoff sim signoff/quosix.toml lodrv --corner ss_cold --samples 2``
   * - 12
     - The two fixed-seed samples of row hr3 land near the population median (about 49 dB
       at 1 GHz), so a design whose 1st percentile at 1.5 GHz is 37.7 dB passes them most
       of the time.
     - 49.9 dB read as margin
     - The README quotes the figures of row hr3 as samples. The population is judged by row
       hr3_model: with the driver's 0.26 ps turn-off sigma the 1st percentile is 47.3 dB at
       ss_cold and 1.5 GHz, while the median there is 55.5 dB (``doc/model.rst``).
     - Row hr3_model, and the fault ``tests/faults/lodrv_one_instance.patch`` (the driver's
       first-stage PMOS as one instance with m, turn-off sigma about 0.6 ps), which row
       lodrv_turnoff catches. Row hr3_model falls to about 40.3 dB with it and no longer
       under its limit, a listed miss in ``signoff/pending``
   * - 13
     - At 3fLO the LNA output node splits the current against each switch path, so a route
       3 ohm longer to one mixer is a 3 to 4% error of that path's third harmonic, which no
       stage cancels (about 41 dB at 1.5 GHz with no mismatch).
     - can use the whole hr3_model margin after layout
     - Wide TopMetal routes. The three paths from each LNA output to its mixers differ by
       0.38 ohm at most, and every mixer sees the same resistance to its BB1 port (0.53 ohm
       on p, 0.33 ohm on n), from the drawn geometry and the kit's sheet resistances
       (``make routes``).
     - Nominal HR3 of the receiver with the extracted core at tt and 1.5 GHz,
       ``signoff sim signoff/quosix.toml receive --corner tt --samples 0 --at flo=1.5e9``
   * - 14
     - The gap between phases was measured at a fixed 0.75 V gate crossing, but at fast or
       hot corners the switches conduct from a lower gate voltage, so the real gap at
       ff_cold was smaller than the 3.2 ps reported.
     - the window rule may be the wrong one at ff_cold
     - The bench uses each corner's own switch threshold with the channel at 0.25 V. The
       first-cut driver did overlap at four sigma (-0.5 to -0.6 ps). The present driver
       leaves 2.3 to 2.5 ps.
     - Row lodrv_gap, ``signoff sim signoff/quosix.toml lodrv --corner ff_cold --samples 2``
   * - 15
     - The plan's model rule ran each window from its own turn-on to the next path's
       turn-on, and a check with a whole phase delayed cannot tell the two rules apart.
     - hr3_model could pass a failing design
     - Same as case 9: windows end at the path's own turn-off, and the model is checked with
       one turn-off and one turn-on moved alone.
     - ``make modelcheck``, results in ``doc/model.rst``
   * - 16
     - Adjacent LO lines switch in opposite directions a few ps apart, so unshielded
       neighbours couple into each other's edges.
     - systematic skew after layout
     - Every LO line in the core runs between two vss lines, and lop and lon run between vss
       tracks inside each quad.
     - Nominal HR3 with the extracted core at 1.5 GHz, as case 13
   * - 17
     - A driver's turn-off moves by about 0.01 ps and its turn-on by about 0.05 ps per fF of
       gate load at ss_cold, so unequal LO gate wiring is a systematic skew that no stage
       cancels.
     - systematic skew after layout
     - The six LO lines have the same length, layer, stubs and neighbours. Their extracted
       wiring capacitances lie from 110.97 to 111.70 fF, within 0.73 fF (limit 3 fF).
     - ``make extract``, then the C lines of each LO net in
       ``build/extracted/quosix_core.spice``
   * - 18
     - The locked corners move every block the same way. A crossing (fast NMOS against slow
       PMOS, fast devices hot at low supply, slow devices with fast passives) can break a
       block that every locked corner passes.
     - unknown until run
     - Each block's shortest bench was run at five crossings (``doc/corners.rst``). The LO
       driver missed its turn-off sigma at ff_hot_low and its gap at fs_cold, and its second
       stage was split into stripe groups. The input match (stretch) misses at every
       crossing and stands in ``signoff/pending``.
     - ``make corners``
   * - 19
     - The model gave the whole gap between two paths to the next path. Measured, a path
       gains all of a later turn-off of its own, but the next path on the same LNA node
       loses only part of it, and a later turn-on costs its own path part of the move.
     - hr3_model margin overstated
     - Each path takes its own conduction interval and a share s of the gap before it, with
       the share, the turn-on weight w and the own gain g fitted at every corner by the
       model bench's per-path deck (the core with its six drivers, an ammeter on every
       switch, the lo2p pulse's end and start moved 5 ps in turn). At 3 fLO it reads
       s = 0.74, w = 0.17, g = 1.05 at ss_cold and 0.87, 0.10, 1.00 at tt
       (``doc/model.rst``).
     - Model bench at every corner (per-path deck, row hr3_model); ``make modelcheck``
   * - 20
     - The edge check fed the model the pulse's shift, and compared the summing outputs,
       which cannot place an error of the pattern (1, -1, 1) over the three stages.
     - model_check unfounded
     - The edges bench reads every switch's turn-on and turn-off in its own run, at the
       corner's threshold, feeds those to the model, and compares the residue that the
       moved edge adds to each BB1 stage and each output (``doc/model.rst``).
     - ``make modelcheck``, recorded in ``doc/model.rst``; open in ``signoff/pending``
       (model_check)
   * - 21
     - The LNA bias diode (2.8/0.13 um) set most of the LNA pair's gain mismatch at 3 fLO
       (2.9 to 4.0% in the model bench), and with it the first-stage HR3 of 25 to 29 dB at the
       1st percentile.
     - margin of the first stage
     - One CS reference diode (5.6/0.13 um, 100 uA) shared by both LNAs, in the middle of
       their interleaved CS stripes, so that neither its mismatch nor the bias block's
       current tells one LNA from the other. The kit's length offset per instance on each
       140 um CS device then set most of what was left (1.69% at ff_cold with each LNA device
       one instance), so the CG, CS and sink devices are written as their two drawn stripe
       groups, in the schematic and in the extracted netlist (``doc/failures.rst``). The
       model bench now reads an LNA pair gain sigma at 3 fLO of 0.63, 0.77, 0.98 and 1.13%
       and first-stage HR3 at the 1st percentile of 39.3, 38.3, 37.5 and 36.2 dB at ss_cold,
       ss_hot, tt and ff_cold; with each LNA device one instance it read 1.69% and 32.9 dB at
       ff_cold (``signoff sim signoff/quosix.toml model --corner ff_cold`` on the extracted
       core of the working tree before the stripe groups were written apart; the figures as
       written come from ``make test`` on 3474141).
     - Row hr3_stage1_model (the model bench's first-stage HR3 at the 1st percentile, at
       least 30 dB at every corner); the model bench prints lna_gain_sigma_pct
   * - 22
     - The LNA's feed mirrors were 0.13 um long at other drain voltages than their diode: the
       CG current read 306, 341 and 444 uA at ss_cold, ss_hot and ff_cold against 400 uA, and
       several size comments disagreed with the operating point.
     - input match and noise spread over corners
     - A feed diode in the core at L = 2 um, fed 50 uA by the bias block and shared by both
       LNAs, and every feed at L = 2 um with 10 um fingers, so that the CG feed stays in
       saturation under vcg = 0.83 V at ss_cold. The CG current reads 371, 379, 401 and
       424 uA at ss_cold, ss_hot, tt and ff_cold (-7.3% to +6.0%) on the extracted core
       (``make test`` on 3474141).
       Size comments give the operating point's range. With the steadier current s11 reads
       -8.20 dB at ss_hot and 1.5 GHz (was -8.17 dB), -10.05 dB at ss_hot and 1 GHz (was
       -9.9 dB) and -8.96 dB at tt and 1.5 GHz (``make test`` on 3474141); one attempt at the
       stretch row with the CG current lowered to 332 uA is recorded in ``doc/failures.rst``.
     - Row cg_current (``op`` bench, within 10% at every corner); row s11
   * - 23
     - At ss_hot the bias block's xmnp sat at zero saturation margin, xmnl1 at 55 mV and
       BB1's input pair at 61 mV.
     - margin
     - xmnp's overdrive is xmn0's whatever its width, so its margin comes from the PMOS
       diode's Vsg: the PMOS diode and its two mirrors are twice as wide, and the references'
       R1 2% shorter to hold 0.25 and 0.60 V (``doc/failures.rst``). xmnp now has 108 mV at
       ss_hot. The smallest margins over the corners are the CS reference's mirror xmncs
       (54.7 mV at ss_hot, a mirror of xmn0 at the CS diode's Vsg), BB1 A's input device
       (63.5 mV, ss_hot) and an LNA's CMFB tail (70.5 mV, ss_cold).
     - Row op_margin (``op`` bench: the smallest Vds - Vdsat over every MOS of the LNAs, OTAs
       and bias block, at least 50 mV at every corner, with the device named in its log)
   * - 24
     - The kit draws one 2 nm length offset per MOS instance whatever its width, so the
       simulated sigma of a wide device depends on how many instances it is written as,
       and the main figure rests on that unstated rule.
     - the main figure rests on a netlist rule
     - The rule is stated in the README (Blocks) and ``doc/model.rst``, with the devices that
       follow it. ``make stripes`` gives hr3_model with every LO driver device written as one
       instance beside the figure as designed. The driver is not drawn yet, so the
       extraction's stripe groups are still to be kept when it is.
     - ``make stripes``, recorded in ``doc/model.rst``; fault lodrv_one_instance
   * - 25
     - Trapezoidal integration at reltol 1e-3 reads nominal HR3 of 53.2 dB at tt where gear
       at reltol 1e-3 reads 103.1 dB on the same 200 ns deck of the earlier benches. A floor
       adds to the mismatch residue as a vector, so it can mask a failing sample as well as
       a passing one.
     - hr3 at tt unreliable
     - Damped trapezoidal integration (xmu 0.45) in every simulation and KLU in the
       transients; 140 ns runs with each baseband tone fitted over a window that starts
       after 40 ns; steps of at most 5 ps in the third-harmonic run, because with steps left
       to the truncation error the two samples at tt read 8.2 and 2.8 dB away from gear. The
       damped runs and their gear references at reltol 1e-4 are compared in the README (CPU
       time).
     - ``signoff sim signoff/quosix.toml receive --corner tt --samples 2`` (and at ss_cold,
       1.5 GHz) against gear at reltol 1e-4, run by hand on the same 140 ns decks with the
       steps left to the truncation error (at tt nominal a 200 ns deck read over the same
       window), recorded in the README (CPU time)
   * - 26
     - The bench's LO sources charge the drivers' inputs (about 0.4 pF each at fLO, about
       3.5 mW at 1 GHz), which the power row does not count.
     - power of the generator variant
     - The receive bench prints lo_power_mw, the power that the six LO sources deliver to the
       drivers' inputs through their 50 ohm, which is C V^2 f of those inputs and what an
       on-chip generator would pay from vdd: 4.22 mW at tt and 1 GHz beside 35.7 mW of supply
       power, 3.11 to 5.51 mW over the corners (``make test`` on 3474141). The power row
       keeps judging the supply alone; the README and the datasheet give both.
     - Receive bench, figure lo_power_mw (no row)
   * - 27
     - A NAND2 slicer as large as today's first stage puts at least 0.4 pF of gate on each
       clock phase's input, and six of them at 3 GHz draw at least 10.4 mW, which takes the
       receiver over 44 mW before the buffers and divider.
     - blocks power_g
     - Not met in this first cut. The slicer is a clocked inverter ahead of today's driver,
       so the driver's large input switches once per LO period, but that input (about
       0.5 pF) must still be switched by clock-timed devices within a half period: the
       turn-off row sets the clock NMOS at 80 um and the rise sets the clocked PMOS at
       120 um, about 0.28 pF of clock gate per slicer (``signoff sim signoff/logen.toml
       slicer --corner tt --at fck=3e9``, clock_cap_ff). A small gate with a taper did not
       pass a 111 ps pulse at ss_cold (``doc/failures.rst``). power_g reads 68.9 mW at tt.
     - Row power_g (receive_g bench); the power split in ``doc/logen.rst``
   * - 28
     - The kit's FO4 is 57 ps at typical and 90 ps at the slow corner. A clocked-CMOS latch
       settles a select line in about 1.9 FO4 against an 81 ps window at 4.5 GHz, and a CMOS
       ring's loop needs 3 to 4 FO4 against a 222 ps period.
     - blocks the top of the band
     - The divider is current-mode with the NOR merged into master 0; the select paths
       were budgeted in FO4 at the slow corner before sizing (``doc/logen.rst``, Timing
       budget). The ring's loop closes, but the select path (latch, converter, buffers) does
       not close within the half period, and the clock buffer's trip-point inverters do not
       follow a 4.5 GHz clock at ss. With ck held behind the divider's clock by four slow
       inverters the generator counts in order at tt with a 3 GHz clock, but not at
       ff_cold with 1.5 GHz, where the select lines lead by more than a half period.
     - Rows divider_top (not met, ``signoff/pending``) and divider_bottom
   * - 31
     - The variants add 18 to 20 whole-receiver transients, 140 to 155 CPU minutes, against
       the 60 budgeted.
     - blocks the CPU budget
     - The variant's whole-receiver row runs at tt in CI (two transients) and at the other
       corners in ``make logen-corners`` (not run for this first cut, ``doc/logen.rst``); its
       block rows run at every corner. The block benches themselves cost more than planned (50-copy slicer
       runs, eight generators in the recovery bench, the model bench on the slicer chain at
       four corners).
     - CPU per run, recorded in the README (CPU time)
   * - 32
     - The planted fault "NOR taken from q1 and q2" makes a divide-by-5 from every state, so
       every row sees it.
     - minor
     - The fault is the ring without its self-correcting term (D0 = q2), which counts from
       a one-hot start and stays in 000, 111 or a two-hot cycle otherwise.
     - Fault entry ring_no_correction on row recovery_periods (``signoff/logen.toml``),
       open while that row fails without the fault (``signoff/pending``)
   * - 33
     - The model's lower tail was too heavy against a Monte Carlo of the whole transistor
       receiver, most at ss_cold and 1.5 GHz, where its median sat about 7 dB under the
       transistors' of another draw.
     - the main figure and every timing budget rest on a model that no population had
       checked
     - The model was fed one term at a time. Three terms made the difference: a path's
       on-resistance error, which the static core bench sees as a loss of that path alone
       while the switching receiver passes most of it to the next path; the BB1 input
       impedance at the offset, which loads the third-harmonic residues as it loads the
       signal; and the nominal admittances, taken from the mean of 20 mismatched cores. The
       window share of case 19 moves the other way.
     - ``make montecarlo``, recorded in ``doc/model.rst``
   * - 34
     - Figures disagreed between the README and the documents, among them the nominal HR3 at
       tt, gear's nominal HR3, the driver's turn-on sigma, the four-sigma gap and the model's
       median at 1 GHz.
     - a reader cannot tell which figure stands
     - Each figure is given once, with its run, and the other places refer to it.
     - read
   * - 36
     - The nf bench took the source's noise at the corner's temperature, not 290 K: 0.7 dB
       low at ss_hot.
     - datasheet figure wrong
     - Source resistors held at 290 K in the noise deck.
     - Pad test in ``tests/test_nf.py``, ``nf`` bench
   * - 37
     - The core broke two rules of the kit's layout rules that its DRC run did not show:
       TM2.bR (the 6 um TopMetal2 output buses 3 um apart, 3 gaps) and LU.b (N+ active of
       the middle switch stripes more than 20 um from a substrate tie, 12 places).
     - rules of the kit broken in the drawn core
     - Buses 5 um apart; a substrate tie strip along each mixer quad.
     - The layout script's own checks of both rules, ``tests/test_layout.py``,
       ``signoff run signoff/core.toml``
