Core layout
===========

The core (``quosix_core``: two LNAs and six mixer quads) is drawn by ``layout/core.py`` with
klayout.db and the kit's PCells, one PCell at a time, and ``make layout`` writes it to
``build/layout/quosix_core.gds``. Every device size sits in one table at the top of the
script, and every position is computed from it. The GDS and the extraction are built files
and are not committed.

.. image:: layout.png

The picture is made by ``make doc/layout.png`` from the built GDS.

Floor plan
----------

The core is 552 by 367 um. The LNA pair fills the upper part: its large MIM capacitors
(the cross-drive capacitors, Cb, the gate-bias capacitor and the 10 pF DC blocks) sit in
rows above and below the two device rows, with the PMOS row over the NMOS row and a
channel of tracks between them. The six mixer quads sit in one row in the middle. The four
LNA output buses run above them on 6 um TopMetal2, 5 um apart, and the LO lines and the
baseband joiners run below them.

Matching
--------

The common-gate, common-source and sink devices of the two LNAs are drawn as two stripe
groups each and interleaved 1p 2p 2n 1n 1n 2n 2p 1p, so that each pair of devices shares one
centroid. The bias diodes that both LNAs share sit in the middle of the PMOS row, between
the two halves of the common-source interleave: the common-source reference at the centroid
of the devices it sets, the feed diode's two halves either side of it. Cb and Ca are placed
1p 2p 2n 1n. The other LNA devices and capacitors sit in mirrored halves, LNA 1 on the
left. The schematic writes each stripe group of the common-gate, common-source and sink
devices as an instance of its own, and ``make extract`` writes the extracted devices the
same way (``quosix/extracted.py``), so that each group draws its own mismatch.

Each mixer switch is drawn as two 4-finger stripes in the order p1 n1 n2 p2 p2 n2 n1 p1,
with a shorted 2-finger dummy at each end next to a substrate tap. A 1 um substrate tie
strip runs along the bus side of each quad, 3 um from the switches and joined to both end
taps, so that no part of a switch lies more than about 10 um from a tie.

The six LO lines run the full width of the core on Metal3, each between two vss lines, and
each phase drops to its two mixers through stubs of equal length. Inside each quad lop and
lon each run between vss tracks. Adjacent phases switch in opposite directions a few
picoseconds apart, so the shields keep them from coupling into each other's edges, and
equal lines keep the drivers' loads equal: a driver's turn-off moves by about 0.01 ps and
its turn-on by about 0.05 ps per fF of gate load at ss_cold.

The routes from each LNA output to its three mixers and from each mixer to its BB1 port are
wide and matched, because at 3fLO the LNA output node splits the current against each
switch path, and a route error is a per-path error of the third harmonic that no stage
cancels (about 41 dB at 1.5 GHz for 3 ohm).

Figures
-------

The capacitances are the core's own wiring, summed from the C lines of the extracted
netlist (``make extract`` on commit cda9c85, Magic, C only). The route resistances come from
the drawn geometry of the same commit and the kit's typical sheet resistances (``make
routes``), without vias and without the part of each LNA output bus that its three paths
share.

.. list-table:: LO gate wiring capacitance (extracted)
   :header-rows: 1

   * - g1p
     - g2p
     - g3p
     - g1n
     - g2n
     - g3n
   * - 111.32 fF
     - 110.98 fF
     - 110.97 fF
     - 111.35 fF
     - 111.66 fF
     - 111.70 fF

The six lie within 0.73 fF of each other, against 3 fF allowed.

.. list-table:: Route resistance from each LNA output to its mixers (drawn geometry)
   :header-rows: 1

   * - Output
     - to the BB1 A mixer
     - to the BB1 B mixer
     - to the BB1 C mixer
   * - l1p
     - 0.16 ohm
     - 0.35 ohm
     - 0.54 ohm
   * - l1n
     - 0.22 ohm
     - 0.11 ohm
     - 0.30 ohm
   * - l2p
     - 0.49 ohm
     - 0.30 ohm
     - 0.11 ohm
   * - l2n
     - 0.25 ohm
     - 0.06 ohm
     - 0.17 ohm

The three paths of each output lie within 0.38 ohm of each other. From each mixer to its
BB1 port every path reads 0.53 ohm on the p side and 0.33 ohm on the n side.

Each LNA output carries 213 to 237 fF of wiring and plate capacitance, most of it the
bottom plate of Cc, against the 50 fF that the schematic had estimated. The BB1 input nodes
carry 69 to 74 fF.

The systematic part of the LO timing shows in the nominal HR3 of the receiver with the
extracted core, which read 107.4 dB at tt and fLO = 1.5 GHz (worst of the three outputs,
gain 29.4 dB), where one phase boundary 0.3 ps late would give about 60 dB. That run
(``signoff sim signoff/quosix.toml receive --corner tt --samples 0 --at flo=1.5e9``) had
the LO driver before its second stage was split into stripe groups. With the present
driver the receive run at tt and 1 GHz read 53.2 dB with plain trapezoidal integration and
103.1 dB with gear at reltol 1e-3 on the same 200 ns deck of the earlier benches, a floor of
the integration. With the damped integration, the fitted tone and 5 ps steps in the
third-harmonic run, the nominal HR3 at tt is row function_tt (QUOSIX datasheet, section
Figures).

Sign-off
--------

``signoff run signoff/core.toml`` holds the drawn core to the kit's DRC deck (no marker),
to its schematic by LVS (Magic and netgen), extracts it, and runs one row on the core
alone: gm_a, the current into BB1 A per volt across the RF pins at 1 GHz with lo1p held
high, loaded by the three BB1 stages and fed by the bias block. Its limit of 10.1 mS is the
share of one LNA that 25 dB of conversion gain needs by the plan's gain budget. The planted
fault ``tests/faults/core_wrong_phase_gate.patch`` straps the lop gates of mixer b1 to the
neighbouring phase's LO line, and LVS must fail on it.

``layout/core.py`` itself stops on a miss of two rules of the kit's layout rules (SG13G2
Layout Rules), checked as the rule table words them: TM2.bR, at least 5 um between
TopMetal2 lines of different nets where one is wider than 5 um and they run side by side
for more than 50 um (every TopMetal2 line is drawn in the top cell, where the check looks),
and LU.b, every part of N+ active outside the NWell within 20 um of a substrate tie (the
reach drawn as a 64-sided polygon inside the 20 um circle). ``tests/test_layout.py`` builds
the core as it is, and with each of two deliberate test bugs: the buses 3 um apart, and the
quads without their tie strips. The kit's deck, run by its ``run_drc.py`` on the tables
latchup and topmetal2, passes both of those drawings; its LU.b passes an active shape when
any part of it lies near a tie.

The receiver's configuration ``signoff/quosix.toml`` simulates the extracted core in every
row. Magic writes every gate stripe as a device of its own (644 MOS devices against 62 in
the schematic), so ``make extract`` merges the stripes of each transistor again and drops
the shorted dummies (``quosix/extracted.py``), and signoff holds the merged netlist to the
schematic and to Magic's capacitance.

Wire resistance is not extracted (C only), so the figures above stand in for it. The drain
and RF pin tracks inside the LNA pair are 2 um Metal3 and a few hundred um long.
