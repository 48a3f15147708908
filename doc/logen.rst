LO generator
============

The variant quosix_rxg takes one differential clock at three times the LO frequency and
makes the six LO phases on the chip, so that no board, bond wire or pad ring has to hold
their edges within a fraction of a picosecond. Every LO boundary is set by an edge of that
clock. A current-mode divide-by-three picks which clock half each phase takes, and six
slicers gate the clock with those select lines ahead of the reference receiver's six LO
drivers. The rest of the receiver is quosix_rx, unchanged, so the locked rows keep running
on the reference configuration (``signoff/quosix.toml``) and the variant has rows of its
own in ``signoff/logen.toml``.

::

                     +-------+   ck, ckb (rail to rail)        +--------+    +--------+
   ckp, ckn --||---->| ckbuf |-------------------------------->| 6 x    |--->| 6 LO   |--> switch gates
   (3 fLO,           |       |   dckp, dckn   +----------+     | slicer |    | driver |    (quosix_rx)
    2 x 50 ohm)      +-------+--------------->| div3     |---->|        |    +--------+
                                              | CML ring |     +--------+
                                              +----------+  six select lines
   en ----------------------------------------------^ (low: every select line low)

Ports of quosix_rxg
-------------------

The ports are those of quosix_rx without the six LO inputs, and with the clock and an enable.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V), shared by the receiver and the generator
   * - rfp, rfn
     - input
     - differential RF, as in quosix_rx
   * - ckp, ckn
     - input
     - differential clock at 3 fLO (1.5 to 4.5 GHz), AC-coupled inside, at least 200 mV
       peak per side from 50 ohm per side
   * - en
     - input
     - static, rail to rail; low holds every select line low, so every switch is off
   * - iref, trim_ap ... trim_cn
     - input
     - as in quosix_rx
   * - out1p/n, out2p/n, out3p/n
     - output
     - as in quosix_rx

Timing of the phases
--------------------

A one-hot ring of three flip-flops, with the first input NOR(q0, q1), steps once per clock
period. Each master latch is transparent while the clock is low, so its output holds
through the following high half and selects that ck-high pulse. Each slave latch holds
through the low half and selects the ck-low pulse. The slicer for a ck-high phase therefore
takes ckb and the slicer for a ck-low phase takes ck, and each passes its clock half while
its select line is high.

.. list-table::
   :header-rows: 1
   :widths: 14 18 22 46

   * - Phase
     - Select line
     - Clock half
     - Edges
   * - lo1p
     - m0 (master 0)
     - ck high, cycle 0
     - on at the rising edge, off at the falling edge
   * - lo2p
     - s0 (slave 0)
     - ck low, cycle 0
     - on at the falling edge, off at the rising edge
   * - lo3p
     - m1
     - ck high, cycle 1
     - rising, then falling
   * - lo1n
     - s1
     - ck low, cycle 1
     - falling, then rising
   * - lo2n
     - m2
     - ck high, cycle 2
     - rising, then falling
   * - lo3n
     - s2
     - ck low, cycle 2
     - falling, then rising

Every boundary between adjacent phases is one clock edge, rising and falling in turn. At
the third LO harmonic, which is the clock's fundamental, all rising edges have one phase and
all falling edges the opposite one. A duty-cycle error of the clock, or a gap that differs
between rising and falling edges, therefore leaves the positive and the negative half of
each first stage's effective LO with the same third-harmonic residue, and the differential
stage cancels it. What does not cancel is each slicer's and driver's own mismatch, a
per-phase boundary error as with bench-fed drivers. A select line rises half a clock period
before the edge that opens its slicer and falls just after the edge that closes it, so the
clock alone times both edges of each pulse. While the ring recovers from a two-hot state
two phases may conduct at once, but never the two phases of one mixer quad, because lo_kp
and lo_kn fall in opposite clock halves.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Contents
   * - quosix_ckbuf
     - Each pin AC-coupled (200 fF) into three AC-coupled inverters that sit at their own trip
       points through 20 kohm, a taper to ck and ckb with weak cross-coupled keepers, and a
       separate pair for the divider's clock (dckp, dckn). ck and ckb pass four more
       inverters at L = 0.26 um first, so that they run behind the divider's clock (see
       Timing budget).
   * - quosix_div3
     - Three current-mode master-slave flip-flops (1.2 kohm rppd loads, 300 uA tails from
       an rppd reference) in a one-hot ring, with NOR(q0, q1) built into master 0 as two
       input devices against a replica of the latch's mid level; a converter to CMOS levels
       (mirror-loaded pair at 400 uA and two inverters) on each of the six latch outputs;
       en low pulls every converter output low while the ring runs on.
   * - quosix_slicer
     - A clocked inverter (80 um NMOS in 20 groups, 120 um PMOS in 12 groups) whose PMOS
       takes its source from a 240 um header, which a select inverter turns on; a 4 um NMOS
       holds the output low while the select line is low.
   * - quosix_logen
     - ckbuf, div3, six slicers; en
   * - quosix_rxg
     - quosix_logen ahead of quosix_rx, with an estimated 20 fF from each slicer to its
       driver

Timing budget
-------------

The budget was worked in FO4 at the slow corner before sizing. The kit's standard-cell
libraries give an FO4 of about 58 to 63 ps at typical and 91 to 96 ps at 1.08 V and 125 C;
we take 94 ps there. With the clock at 4.5 GHz the 222 ps period is 2.4 FO4 and the half
period 1.2 FO4. A master's input is ready half a period before the master opens, so in the
ring each latch, with any logic ahead of it, must settle within 1.2 FO4. A select line is
launched by the divider-clock edge that opens its latch and must be settled 20 ps before
the ck edge that opens its slicer half a period later, which leaves 91 ps, about 1.0 FO4,
plus whatever lead the divider's clock has over ck.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Path at the slow corner, 4.5 GHz
     - Clocked CMOS
     - CML
     - Available
   * - latch, clock to output
     - 1.9 FO4 (179 ps)
     - 0.5 FO4 (47 ps)
     -
   * - NOR in the ring
     - 1.0 FO4
     - merged into master 0
     -
   * - ring loop, per latch
     - 2.9 FO4 (273 ps)
     - 0.5 FO4
     - 1.2 FO4 (111 ps)
   * - conversion to CMOS
     - none
     - 0.6 FO4
     -
   * - select buffer into the slicer
     - 1.0 FO4
     - 1.0 FO4
     -
   * - select path
     - 2.9 FO4 (273 ps)
     - 2.1 FO4 (about 200 ps)
     - 1.0 FO4 (91 ps) plus the divider clock's lead

A clocked-CMOS latch closes neither path. The CML latch with the NOR merged into master 0
closes the ring's loop with a margin of two, but the select path needs the conversion to
CMOS and a buffer, and closes only if the divider's clock leads ck by about 1.1 FO4; that
lead is bounded on the other side, because each select line must stay low through the
clock half of its own sense that comes before its pulse and after it.

Simulated beside the budget (``signoff sim signoff/logen.toml divider`` and the runs
behind ``doc/failures.rst``, schematic): the CML latch takes 56 to 61 ps at tt with ideal
clocks and 33 to 47 ps at ff_cold; the converter 52 ps at tt; the whole select path, to
the slicer's header, about 190 ps at tt. ck and ckb therefore run four slow inverters
behind the divider's clock. At tt with the clock at 3 GHz the select lines then rise 290 to
320 ps before the clock edge that opens their slicer and fall 24 to 38 ps after it
(``signoff sim signoff/logen.toml divider --corner tt --at fck=3e9``), which is too early
on both sides: each header turns off while its slicer's output is still rising, and the
pulses on the switch gates are 69 to 100 ps wide where they should be equal. The six
select paths differ by up to 135 ps among themselves, so no single delay centres them all
within a half period. At ss the ring does not regenerate at 4.5 GHz
(0.09 V of swing at ss_hot with ideal clocks), and the clock buffer's trip-point inverters
do not follow the pins above about 1.5 GHz, so the top of the band is not reached at the
slow corners.

Power
-----

Power at tt with the clock at 3 GHz (fLO = 1 GHz), from a deck that gives each block its
own supply, the generator's outputs each into a driver, its gate line and one mixer quad
(nominal devices, schematic, averaged over 8 to 14 ns):

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Power
     - What sets it
   * - quosix_ckbuf
     - 13.1 mW
     - the slicers' clock gates (about 0.28 pF each, three on ck and three on ckb) at
       3 GHz, the taper that drives them, and the trip-point inverters' standing current
   * - quosix_div3
     - 8.5 mW
     - six 300 uA latch tails, six 400 uA converters, the converters' inverters
   * - six slicers
     - 12.6 mW
     - the drivers' input charge (about 0.5 pF each at fLO), the 240 um headers' gates,
       and the current through the clocked stage while its edges pass
   * - generator
     - 34.2 mW
     -
   * - six LO drivers (part of quosix_rx)
     - 8.3 mW
     - as in the reference receiver

The generator alone is four times the 8.4 mW that the plan left for it under the 44 mW
limit, and row power_g is not met (``signoff/pending``). The drivers' input, which the
plan took as 0.4 pF and which the reference's LO sources charge through 50 ohm with 25 ps
edges, must be switched within a half clock period by clock-timed devices, and it is those
devices' gates on the clock that cost most of the power.

Rows and benches
----------------

The rows are the project's own, in ``signoff/logen.toml``, on the four corners of the
reference.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Row
     - Bench
     - What it judges
   * - function_g
     - receive_g
     - HR3 at the summing outputs of quosix_rxg, nominal devices, at least 40 dB, tt in CI
   * - power_g
     - receive_g
     - supply power of quosix_rxg at most 44 mW, tt, fLO = 1 GHz
   * - slicer_turnoff
     - slicer
     - turn-off sigma per mixer path behind 50 slicer copies, at most 0.3 ps at ss_cold with
       the clock at 4.5 GHz, two fixed seeds
   * - slicer_gap
     - slicer
     - gap to the next phase less four sigma at least 0 at ff_cold, clock at 1.5 and
       4.5 GHz, two fixed seeds
   * - divider_top, divider_bottom
     - divider
     - no missing, extra or out-of-order LO pulse over 30 LO periods, at ss_cold and ss_hot
       with the clock at 4.5 GHz, and at ff_cold with 1.5 GHz
   * - recovery_periods, recovery_overlap
     - recovery
     - from each of the ring's eight states, held until the clock buffer follows the pins,
       the one-hot cycle within two clock periods, and never both phases of one mixer quad
       on together, every corner, clock at 3 GHz
   * - hr3_model_g
     - model_g
     - the receiver model on the slicer bench's switch instants (clock at 4.5 GHz) in place
       of the driver bench's, HR3 at the 1st percentile at least 40 dB from 0.5 to 1.5 GHz,
       every corner

The receive_g bench drives the clock pins from 2 x 50 ohm with 200 mV peak per side and
25 ps edges, and is otherwise the reference's receive bench (two 140 ns transients, the
same steps and tone fit). The slicer bench is the driver bench with a slicer ahead of each
driver, an ideal rail-to-rail clock with 30 ps edges, and a select line that rises 50 ps
after the clock edge before the opening one. The planted fault (the ring with D0 = q2,
``tests/faults/ring_no_correction.patch``) is aimed at row recovery_periods, and cannot be
judged while that row fails without it (``signoff/pending``).

Results of this first cut
-------------------------

Figures from ``signoff sim signoff/logen.toml BENCH --corner C`` on this tree's cells
(schematic, with the reference's extracted core where the bench holds it). The slicer
bench ran with 8 copies at ss_cold and tt and with 50 at ff_cold; the model bench runs its
own 50.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Row
     - Limit
     - Figure
     - Corner
   * - function_g
     - at least 40 dB
     - 25.8 dB, not met (out1 50.1, out2 26.3 dB; gain 27.2 dB)
     - tt
   * - power_g
     - at most 44 mW
     - 68.9 mW, not met
     - tt
   * - slicer_turnoff
     - at most 0.3 ps
     - no switch timed, not met (0.14 to 0.16 ps at ff_cold, 0.16 to 0.24 ps at tt, 3 GHz)
     - ss_cold, 4.5 GHz
   * - slicer_gap
     - at least 0
     - 16.1 ps at 1.5 GHz, 20.4 ps at 4.5 GHz
     - ff_cold
   * - divider_top
     - 0 pulse errors
     - the clock buffer does not follow the pins, not met
     - ss_cold, ss_hot, 4.5 GHz
   * - divider_bottom
     - 0 pulse errors
     - 184, not met (1 at tt with 3 GHz, the first period)
     - ff_cold, 1.5 GHz
   * - recovery_periods
     - at most 2
     - 2 at ff_cold; not measured at tt (some copies' pulses too weak) and at ss (no clock)
     - every corner
   * - recovery_overlap
     - at most 0
     - 156 ps at ff_cold, not met
     - every corner
   * - hr3_model_g
     - at least 40 dB
     - 43.7 dB at tt, 52.4 dB at ff_cold; not measured at ss_cold and ss_hot
     - every corner

The model on the slicer chain's population reads 0.44 ps of turn-off sigma at tt and
0.15 ps at ff_cold (clock at 4.5 GHz, 50 copies), where the reference's drivers read
0.24 to 0.26 ps at ss_cold. These figures rest on the stripe-group rule of the reference
(each clocked device of the slicer written as 20 and 12 instances); the slicer with its
clock devices as one instance each was not simulated.

Corner runs
-----------

``make logen-corners`` runs receive_g at ss_cold, ss_hot and ff_cold with fLO = 1 GHz and at
ss_cold and ss_hot with fLO = 1.5 GHz. It was not run for this first cut, because
function_g is not met at tt and the clock buffer does not follow the pins at the slow
corners above 1.5 GHz.

What is left
------------

The first cut counts and slices correctly at tt with the clock at 3 GHz, but misses its
function, power and band. In order of what they block:

- The select lines must be retimed next to the slicers (or the latches' outputs matched
  to each other), so that each rises in the clock half before its pulse and falls inside it
  at every corner and across the band; a single clock delay cannot centre six paths that
  differ by 135 ps.
- The clock buffer needs gain at 4.5 GHz at ss, which three trip-point inverters do not
  give at 1.08 V; the latches must regenerate at ss_hot.
- The power rests on the drivers' 0.5 pF inputs, which clock-timed devices must switch
  within a half period. A driver with a smaller first stage would let the slicer shrink,
  but the driver is shared with the reference receiver and sets its turn-off row.
