Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete failing cases through
it, and again later on a second reading of the plan and the specification. This table keeps
each case that held, what was changed, and the run that now covers it. Commands are run from
the project root.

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
     - Skew budget of 0.25 ps per phase and 0.35 ps per edge at ss_cold and 1.5 GHz, short
       driver chains. The drivers reach 0.55 ps per phase, because the kit draws one gate
       length offset per instance (see the failure log), so the budget is not met yet.
     - ``signoff sim signoff/quosix.toml lodrv --corner ss_cold --samples 1`` (50 driver
       copies, one draw each), and rows hr3 (two samples at every corner) and hr3_model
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
     - The model's conduction windows follow the charge on the LNA node (see case 9 for the
       edge that bounds them). The model is not built yet.
     - Pending: model, rows hr3_model and agreement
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
     - 200 ns transients and a cap of 4 CPU minutes per transient, measured.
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
       ``tests/faults/mixer_wrong_phase.patch`` (row function_tt)
   * - 9
     - One path opens and the next on the same LNA node closes about 20 ps later. The charge
       that the LNA puts on the node in the gap goes to the next path, so a window boundary
       is the earlier path's turn-off. Taking the next path's turn-on instead reads about
       46 dB where the true HR3 at the 1st percentile is about 37 dB, with 0.35 ps of
       turn-on and 1 ps of turn-off sigma at 1.5 GHz. A check with one whole phase delayed
       moves both edges and cannot show the difference.
     - hr3_model could pass a failing design
     - Rule for the model: each window runs from the previous path's turn-off to its own
       turn-off wherever a gap exists, and the model is checked against transistors with
       each edge moved alone, at ss_cold and 1.5 GHz (``doc/model.rst``). Not built yet.
     - Pending: model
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
