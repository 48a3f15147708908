Crossed corners
===============

Three of the four locked corners move every part of the receiver the same way: slow devices
with the low supply and slow passives (ss_cold, ss_hot), and fast devices with the high
supply, cold and fast passives (ff_cold). The fourth is tt. The specification's ranges (1.08 to 1.32 V, -40 to
85 C, every process corner of the kit and every passive corner) also allow crossings, where
one part of the receiver is fast and the part that it drives or loads is slow. Before the
corners count as closed, the shortest bench of each block is run once at five such
crossings.

The configuration ``benches/crossed.toml`` holds the crossings, the cells and benches of
``signoff/quosix.toml`` and rows of its own with the specification's limits. It lives
outside ``signoff/``, so CI does not run it. ``make corners`` runs it with
``signoff run benches/crossed.toml``, whose rows judge every crossing.

Crossings
---------

==========  =======  ======  ===========  ==============  ==============================================
Crossing    Process  Supply  Temperature  res, cap, hbt   Why
==========  =======  ======  ===========  ==============  ==============================================
sf_cold     sf       1.08 V  -40 C        typical         Slow NMOS switches, CG and sink devices at
                                                          their highest threshold, against fast PMOS
                                                          CS devices, OTA inputs and driver pull-ups.
fs_cold     fs       1.32 V  -40 C        typical         Fast NMOS switches driven by slow PMOS
                                                          drivers, which gives the shortest gap between
                                                          LO phases.
ff_hot_low  ff       1.08 V  85 C         bcs             Fast devices hot at the low supply. The
                                                          passives are bcs, as at the locked fast corner.
ss_bcs      ss       1.08 V  85 C         bcs             Slow devices with fast passives, expected to
                                                          give the lowest gain.
ff_wcs      ff       1.32 V  -40 C        wcs             Fast devices with slow passives, so the loops
                                                          are fastest while their resistors and
                                                          capacitors are largest.
==========  =======  ======  ===========  ==============  ==============================================

Runs
----

Every block's bench was run at each crossing on the final design: the drawn core as
extracted (``make extract``) with the other blocks as schematic, and the LO driver with
both stages in stripe groups. ``make corners`` (``signoff run benches/crossed.toml``) gave
every row but the receive rows, whose runs hit signoff's 30 minute time-out while another
full run shared the machine. The receive bench now allows 60 minutes, and it was run again
alone, and so were the LO driver rows, which the first ``make corners`` ran at sf_cold only.
The noise row was run once more on commit e074f59, after the LNA bias repair (the other
rows were not rerun since that repair), with the RF source at 290 K in the noise runs:

.. code-block:: sh

   make corners
   signoff sim benches/crossed.toml receive --corner sf_cold,fs_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 5
   signoff sim benches/crossed.toml lodrv --corner fs_cold --samples 2
   signoff sim benches/crossed.toml nf -j 4

The other benches run at fLO = 1 GHz, s11 at 1.5 GHz (which its row sets) and lodrv at
1.5 GHz with two fixed seeds of 50 driver copies each (the worse sample is given). Nominal
devices elsewhere.

Results
-------

=========================  ===========  ===========  ===========  ===========  ===========  ==================  =========
Block, figure              sf_cold      fs_cold      ff_hot_low   ss_bcs       ff_wcs       Limit               Verdict
=========================  ===========  ===========  ===========  ===========  ===========  ==================  =========
receiver, hr3_db           104.4        84.7         114.3        81.6         94.1         at least 40 dB      met
receiver, gain_db          29.73        31.13        28.50        27.64        31.30        at least 25 dB      met
receiver, nf_est_db        4.975        4.921        6.514        6.745        4.753        at most 9 dB        met
LNA pair, s11_db           -8.58        -9.74        -8.83        -8.47        -9.64        at most -10 dB      missed (stretch)
LNA, pm_lna_cm_deg         64.8         63.2         77.4         77.1         64.2         at least 45 deg     met
LNA, gm_lna_db             25.2         22.6         27.2         29.6         21.0         at least 6 dB       met
BB1, pm_bb1_dm_deg         80.7         80.9         79.7         78.3         84.0         at least 45 deg     met
BB1, pm_bb1_cm_deg         87.3         79.2         83.0         89.7         75.5         at least 45 deg     met
SUM, pm_sum_dm_deg         61.0         62.7         59.1         57.5         67.5         at least 45 deg     met
SUM, pm_sum_cm_deg         84.1         76.1         77.8         86.9         71.6         at least 45 deg     met
all loops, startup (mV)    5.5          1.4          3.0          10.8         3.2          at most 20 mV       met
LO driver, turnoff sigma   0.256 ps     0.222 ps     0.286 ps     0.278 ps     0.220 ps     at most 0.3 ps      met
LO driver, gap less 4 sig  16.6 ps      0.93 ps      3.04 ps      15.7 ps      2.37 ps      at least 0 ps       met
=========================  ===========  ===========  ===========  ===========  ===========  ==================  =========

The start-up figure is the worst of the three runs (supply and iref together, iref 1 us
late, every OTA output starting at vdd), which agree within 0.1 mV. Every figure is from
``build/signoff/crossed/spec/values.csv`` of ``make corners`` or from the three ``signoff sim``
calls above, and every row can be rerun alone with ``signoff sim benches/crossed.toml
BENCH --corner NAME``.

The gain is lowest at ss_bcs (27.64 dB), above the 27.41 dB of the locked ss_hot corner, so
ss_hot stays the gain corner. The start-up error is largest at ss_bcs (10.8 mV, against
6.5 mV at the locked corners), and so is the summing stage's differential margin loss
(57.5 deg). The LNA's Ca/Cb gain margin is lowest at ff_wcs (21.0 dB) and its common-mode
margin at fs_cold (63.2 deg). The noise estimate is highest at ss_bcs (6.75 dB), above the
6.57 dB of the locked ss_hot corner, and within the 9 dB limit.

What failed
-----------

Two rows of the LO driver missed on the first pass, with only the driver's first stage in
stripe groups: the turn-off sigma at ff_hot_low (0.32 ps) and the four-sigma gap at fs_cold
(-0.05 to +0.2 ps). Both came from the second-stage PMOS drawn as one instance, and the
driver was mended (see the failure log). The input match misses at every crossing, which
the next section explains. It is a stretch row and stands in the pending list. Nothing
else missed.

Input match at the low supply
-----------------------------

A first pass on the schematic core, before the core was drawn, missed the s11 stretch row
at the three crossings at 1.08 V and met it at both crossings at 1.32 V. With the extracted
core it misses at all five (Results above), because each LNA output carries more wiring
capacitance than the schematic had estimated (Core layout, section Figures). The table
below is from the schematic first pass, with the pin impedance split into a conductance and
a capacitance per pin, at the 1.52 GHz tone. With 1.33 pF on a pin, -10 dB needs a
conductance of at least 18.4 mS.

==========  =========  ===========================  ===================  ===================
Crossing    s11        Pin impedance, differential  Conductance per pin  Capacitance per pin
==========  =========  ===========================  ===================  ===================
sf_cold     -8.89 dB   72.4 - j59.5 ohm             16.5 mS              1.42 pF
ff_hot_low  -9.32 dB   76.0 - j58.8 ohm             16.5 mS              1.33 pF
ss_bcs      -8.87 dB   77.3 - j63.9 ohm             15.4 mS              1.33 pF
fs_cold     -10.56 dB  77.9 - j50.2 ohm             18.1 mS              1.22 pF
ff_wcs      -10.35 dB  75.2 - j49.4 ohm             18.6 mS              1.28 pF
==========  =========  ===========================  ===================  ===================

The cause is the load that the mixers and the first baseband stages put on the LNA drains
through Cc. A copy of the s11 deck with a 0 V source in series with each Cc (schematic, not
one of the project's benches) gave the drain load and the drain swing at the tone, with
ss_hot from the locked corners for comparison:

=======  ==========================  ==========================  ==========================
Corner   LNA 1 drain load, per side  LNA 2 drain load, per side  Drain swing over pin swing
=======  ==========================  ==========================  ==========================
sf_cold  67.8 - j12.8 ohm            55.7 - j36.1 ohm            2.56 and 2.44
fs_cold  36.3 - j5.1 ohm             32.3 - j26.5 ohm            1.64 and 1.81
ss_hot   86.7 - j19.5 ohm            64.3 - j46.5 ohm            2.61 and 2.36
=======  ==========================  ==========================  ==========================

The drain load follows the on-resistance of the NMOS switches, which is highest where
their overdrive is lowest (slow NMOS, hot, or 1.08 V), on top of the BB1 input impedance
at the 20 MHz offset moved up to the RF side. A larger drain swing puts more of the gate-drain
capacitance of the cross-driven CS inverters on the opposite pin (Miller effect), and the
Ca/Cb divider, which lets the CG gate follow its own drain, lowers the CG conductance. The
LNA pair alone on its 25 ohm test load does not see this, which is why it reads -10.9 dB at
ss_hot and 1.5 GHz while the receiver on the schematic core read -8.5 dB. An AC run of the
LNA pair alone at ss_hot with the drain loads above in place of 25 ohm reads -8.6 dB. There, the branch into
the CS gates grows from 0.79 to 1.03 pF per pin, and the branch into the CG sources and
the DC returns falls from 14.2 to 12.4 mS and grows from 0.19 to 0.32 pF. The row is a stretch row, so it gates
nothing. The figures of this section are from the schematic first pass.

