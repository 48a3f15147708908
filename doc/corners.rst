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

Every bench was run once at each crossing with nominal devices (``--samples 0``). The s11
bench runs at fLO = 1.5 GHz, which its row sets, and the others at 1 GHz. The five
crossings were given to one call per bench, with the corners joined by commas, and
signoff runs each crossing in its own folder under ``build/signoff/crossed.sim.*/spec/``:

.. code-block:: sh

   signoff sim benches/crossed.toml receive --corner sf_cold,fs_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 2
   signoff sim benches/crossed.toml s11 stability startup nf --corner sf_cold,fs_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 1

The table gives the call for one crossing alone, which runs the same deck. Every figure is
from the schematic with the estimated wire loads of the LNA and the LO gate nets. The core's
estimated mixer-to-BB1 loads (40 fF on each BB1 input node) were taken out of
``circuits/quosix_core.sp`` while the runs were made, because the core is being drawn. The
runs that started before that change (receive at sf_cold and fs_cold, nf at every
crossing, s11 at sf_cold and fs_cold) include them, and the others do not. Next to the
14.7 pF across each BB1 input they are small. The LO driver rows (two fixed-seed mismatch
samples) were not run yet.

Results
-------

=========  =========  ==========  ==================================  ==================================  ================  ==============================================================================
Block      Bench      Crossing    Figure                              Limit                               Verdict           Command
=========  =========  ==========  ==================================  ==================================  ================  ==============================================================================
receiver   receive    sf_cold     hr3_db 103.8 dB (schematic)         at least 40 dB                      met               ``signoff sim benches/crossed.toml receive --corner sf_cold --samples 0``
receiver   receive    fs_cold     hr3_db 90.3 dB (schematic)          at least 40 dB                      met               ``signoff sim benches/crossed.toml receive --corner fs_cold --samples 0``
receiver   receive    ff_hot_low  hr3_db 68.8 dB (schematic)          at least 40 dB                      met               ``signoff sim benches/crossed.toml receive --corner ff_hot_low --samples 0``
receiver   receive    ss_bcs      hr3_db 88.0 dB (schematic)          at least 40 dB                      met               ``signoff sim benches/crossed.toml receive --corner ss_bcs --samples 0``
receiver   receive    ff_wcs      hr3_db 72.6 dB (schematic)          at least 40 dB                      met               ``signoff sim benches/crossed.toml receive --corner ff_wcs --samples 0``
receiver   receive    sf_cold     gain_db 29.81 dB (schematic)        at least 25 dB                      met               ``signoff sim benches/crossed.toml receive --corner sf_cold --samples 0``
receiver   receive    fs_cold     gain_db 31.20 dB (schematic)        at least 25 dB                      met               ``signoff sim benches/crossed.toml receive --corner fs_cold --samples 0``
receiver   receive    ff_hot_low  gain_db 28.66 dB (schematic)        at least 25 dB                      met               ``signoff sim benches/crossed.toml receive --corner ff_hot_low --samples 0``
receiver   receive    ss_bcs      gain_db 27.81 dB (schematic)        at least 25 dB                      met               ``signoff sim benches/crossed.toml receive --corner ss_bcs --samples 0``
receiver   receive    ff_wcs      gain_db 31.37 dB (schematic)        at least 25 dB                      met               ``signoff sim benches/crossed.toml receive --corner ff_wcs --samples 0``
receiver   nf         sf_cold     nf_est_db 5.45 dB (schematic)       at most 9 dB                        met               ``signoff sim benches/crossed.toml nf --corner sf_cold --samples 0``
receiver   nf         fs_cold     nf_est_db 5.51 dB (schematic)       at most 9 dB                        met               ``signoff sim benches/crossed.toml nf --corner fs_cold --samples 0``
receiver   nf         ff_hot_low  nf_est_db 5.78 dB (schematic)       at most 9 dB                        met               ``signoff sim benches/crossed.toml nf --corner ff_hot_low --samples 0``
receiver   nf         ss_bcs      nf_est_db 5.87 dB (schematic)       at most 9 dB                        met               ``signoff sim benches/crossed.toml nf --corner ss_bcs --samples 0``
receiver   nf         ff_wcs      nf_est_db 5.39 dB (schematic)       at most 9 dB                        met               ``signoff sim benches/crossed.toml nf --corner ff_wcs --samples 0``
LNA pair   s11        sf_cold     s11_db -8.89 dB (schematic)         at most -10 dB at 1.5 GHz, stretch  missed (stretch)  ``signoff sim benches/crossed.toml s11 --corner sf_cold --samples 0``
LNA pair   s11        fs_cold     s11_db -10.56 dB (schematic)        at most -10 dB at 1.5 GHz, stretch  met               ``signoff sim benches/crossed.toml s11 --corner fs_cold --samples 0``
LNA pair   s11        ff_hot_low  s11_db -9.32 dB (schematic)         at most -10 dB at 1.5 GHz, stretch  missed (stretch)  ``signoff sim benches/crossed.toml s11 --corner ff_hot_low --samples 0``
LNA pair   s11        ss_bcs      s11_db -8.87 dB (schematic)         at most -10 dB at 1.5 GHz, stretch  missed (stretch)  ``signoff sim benches/crossed.toml s11 --corner ss_bcs --samples 0``
LNA pair   s11        ff_wcs      s11_db -10.35 dB (schematic)        at most -10 dB at 1.5 GHz, stretch  met               ``signoff sim benches/crossed.toml s11 --corner ff_wcs --samples 0``
LNA        stability  sf_cold     pm_lna_cm_deg 71.4 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner sf_cold --samples 0``
LNA        stability  fs_cold     pm_lna_cm_deg 70.3 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner fs_cold --samples 0``
LNA        stability  ff_hot_low  pm_lna_cm_deg 81.8 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_hot_low --samples 0``
LNA        stability  ss_bcs      pm_lna_cm_deg 81.6 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ss_bcs --samples 0``
LNA        stability  ff_wcs      pm_lna_cm_deg 71.0 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_wcs --samples 0``
LNA        stability  sf_cold     gm_lna_db 26.2 dB (schematic)       at least 6 dB                       met               ``signoff sim benches/crossed.toml stability --corner sf_cold --samples 0``
LNA        stability  fs_cold     gm_lna_db 23.7 dB (schematic)       at least 6 dB                       met               ``signoff sim benches/crossed.toml stability --corner fs_cold --samples 0``
LNA        stability  ff_hot_low  gm_lna_db 28.4 dB (schematic)       at least 6 dB                       met               ``signoff sim benches/crossed.toml stability --corner ff_hot_low --samples 0``
LNA        stability  ss_bcs      gm_lna_db 30.6 dB (schematic)       at least 6 dB                       met               ``signoff sim benches/crossed.toml stability --corner ss_bcs --samples 0``
LNA        stability  ff_wcs      gm_lna_db 22.1 dB (schematic)       at least 6 dB                       met               ``signoff sim benches/crossed.toml stability --corner ff_wcs --samples 0``
BB1        stability  sf_cold     pm_bb1_dm_deg 80.7 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner sf_cold --samples 0``
BB1        stability  fs_cold     pm_bb1_dm_deg 80.9 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner fs_cold --samples 0``
BB1        stability  ff_hot_low  pm_bb1_dm_deg 79.7 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_hot_low --samples 0``
BB1        stability  ss_bcs      pm_bb1_dm_deg 78.3 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ss_bcs --samples 0``
BB1        stability  ff_wcs      pm_bb1_dm_deg 84.0 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_wcs --samples 0``
BB1        stability  sf_cold     pm_bb1_cm_deg 86.7 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner sf_cold --samples 0``
BB1        stability  fs_cold     pm_bb1_cm_deg 78.9 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner fs_cold --samples 0``
BB1        stability  ff_hot_low  pm_bb1_cm_deg 83.0 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_hot_low --samples 0``
BB1        stability  ss_bcs      pm_bb1_cm_deg 89.6 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ss_bcs --samples 0``
BB1        stability  ff_wcs      pm_bb1_cm_deg 75.5 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_wcs --samples 0``
SUM        stability  sf_cold     pm_sum_dm_deg 61.0 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner sf_cold --samples 0``
SUM        stability  fs_cold     pm_sum_dm_deg 62.7 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner fs_cold --samples 0``
SUM        stability  ff_hot_low  pm_sum_dm_deg 59.1 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_hot_low --samples 0``
SUM        stability  ss_bcs      pm_sum_dm_deg 57.5 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ss_bcs --samples 0``
SUM        stability  ff_wcs      pm_sum_dm_deg 67.5 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_wcs --samples 0``
SUM        stability  sf_cold     pm_sum_cm_deg 84.1 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner sf_cold --samples 0``
SUM        stability  fs_cold     pm_sum_cm_deg 76.1 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner fs_cold --samples 0``
SUM        stability  ff_hot_low  pm_sum_cm_deg 77.8 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_hot_low --samples 0``
SUM        stability  ss_bcs      pm_sum_cm_deg 86.9 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ss_bcs --samples 0``
SUM        stability  ff_wcs      pm_sum_cm_deg 71.6 deg (schematic)  at least 45 deg                     met               ``signoff sim benches/crossed.toml stability --corner ff_wcs --samples 0``
all loops  startup    sf_cold     cm_error_v 5.5 mV (schematic)       at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner sf_cold --samples 0``
all loops  startup    fs_cold     cm_error_v 1.4 mV (schematic)       at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner fs_cold --samples 0``
all loops  startup    ff_hot_low  cm_error_v 3.0 mV (schematic)       at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ff_hot_low --samples 0``
all loops  startup    ss_bcs      cm_error_v 10.8 mV (schematic)      at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ss_bcs --samples 0``
all loops  startup    ff_wcs      cm_error_v 3.2 mV (schematic)       at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ff_wcs --samples 0``
all loops  startup    sf_cold     cm_error_run2 5.5 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner sf_cold --samples 0``
all loops  startup    fs_cold     cm_error_run2 1.3 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner fs_cold --samples 0``
all loops  startup    ff_hot_low  cm_error_run2 3.0 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ff_hot_low --samples 0``
all loops  startup    ss_bcs      cm_error_run2 10.8 mV (schematic)   at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ss_bcs --samples 0``
all loops  startup    ff_wcs      cm_error_run2 3.2 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ff_wcs --samples 0``
all loops  startup    sf_cold     cm_error_run3 5.5 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner sf_cold --samples 0``
all loops  startup    fs_cold     cm_error_run3 1.4 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner fs_cold --samples 0``
all loops  startup    ff_hot_low  cm_error_run3 3.0 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ff_hot_low --samples 0``
all loops  startup    ss_bcs      cm_error_run3 10.8 mV (schematic)   at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ss_bcs --samples 0``
all loops  startup    ff_wcs      cm_error_run3 3.2 mV (schematic)    at most 20 mV                       met               ``signoff sim benches/crossed.toml startup --corner ff_wcs --samples 0``
LO driver  lodrv      sf_cold     turnoff_sigma_ps, not run yet       at most 0.3 ps                      not run yet       ``signoff sim benches/crossed.toml lodrv --corner sf_cold --samples 2``
LO driver  lodrv      fs_cold     turnoff_sigma_ps, not run yet       at most 0.3 ps                      not run yet       ``signoff sim benches/crossed.toml lodrv --corner fs_cold --samples 2``
LO driver  lodrv      ff_hot_low  turnoff_sigma_ps, not run yet       at most 0.3 ps                      not run yet       ``signoff sim benches/crossed.toml lodrv --corner ff_hot_low --samples 2``
LO driver  lodrv      ss_bcs      turnoff_sigma_ps, not run yet       at most 0.3 ps                      not run yet       ``signoff sim benches/crossed.toml lodrv --corner ss_bcs --samples 2``
LO driver  lodrv      ff_wcs      turnoff_sigma_ps, not run yet       at most 0.3 ps                      not run yet       ``signoff sim benches/crossed.toml lodrv --corner ff_wcs --samples 2``
LO driver  lodrv      sf_cold     gap_4sigma_ps, not run yet          at least 0 ps                       not run yet       ``signoff sim benches/crossed.toml lodrv --corner sf_cold --samples 2``
LO driver  lodrv      fs_cold     gap_4sigma_ps, not run yet          at least 0 ps                       not run yet       ``signoff sim benches/crossed.toml lodrv --corner fs_cold --samples 2``
LO driver  lodrv      ff_hot_low  gap_4sigma_ps, not run yet          at least 0 ps                       not run yet       ``signoff sim benches/crossed.toml lodrv --corner ff_hot_low --samples 2``
LO driver  lodrv      ss_bcs      gap_4sigma_ps, not run yet          at least 0 ps                       not run yet       ``signoff sim benches/crossed.toml lodrv --corner ss_bcs --samples 2``
LO driver  lodrv      ff_wcs      gap_4sigma_ps, not run yet          at least 0 ps                       not run yet       ``signoff sim benches/crossed.toml lodrv --corner ff_wcs --samples 2``
=========  =========  ==========  ==================================  ==================================  ================  ==============================================================================

Input match at the low supply
-----------------------------

The s11 stretch row is missed at the three crossings at 1.08 V and met at both crossings at
1.32 V. The pin impedance below is split into a conductance and a capacitance per pin, at
the 1.52 GHz tone. With 1.33 pF on a pin, -10 dB needs a conductance of at least 18.4 mS.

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
ss_hot and 1.5 GHz while the receiver reads -8.5 dB. An AC run of the LNA pair alone at
ss_hot with the drain loads above in place of 25 ohm reads -8.6 dB. There, the branch into
the CS gates grows from 0.79 to 1.03 pF per pin, and the branch into the CG sources and
the DC returns falls from 14.2 to 12.4 mS and grows from 0.19 to 0.32 pF. The row is a stretch row, so it gates
nothing. Every other row is met at every crossing.

Other figures
-------------

The gain is lowest at ss_bcs (27.81 dB), which is above the 27.6 dB of the locked ss_hot
corner with wcs passives, so ss_hot stays the gain corner. HR3 is lowest at ff_hot_low
(68.8 dB). The start-up error at ss_bcs (10.8 mV) is the largest seen so far, against
6.5 mV at the locked corners. The summing stage's differential margin is lowest at ss_bcs
(57.5 deg) and the LNA's Ca/Cb gain margin at ff_wcs (22.1 dB).
