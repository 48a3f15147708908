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

LO driver delay skew above budget
---------------------------------
The driver's phase skew sigma is 0.55 ps at ss_cold and 1.5 GHz against the 0.25 ps
budget. The kit's mismatch sections draw one gate-length offset (2 nm sigma) for each
instance, whatever its width or finger count. At L = 0.13 um that moves a PMOS current by
2.5% per sigma, and the stage-one and stage-two PMOS devices carry most of the skew. With
the threshold term alone the chain gives 0.13 ps. Longer PMOS devices (0.15 to 0.25 um) and
six resizings within the power budget stayed between 0.55 and 0.69 ps. Not fixed yet.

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

Start-up with the RF pins open
------------------------------
The first start-up bench left the RF pins on 1 Mohm. At ff_cold the LNA pair then swung
between two states (pins at 0.01 and 0.3 V) for microseconds, and the LNA common-mode error
read 42 mV 2 us after the start. The cross-driven inverters close a loop between the two
pins, which the source resistance damps.
Fix: the bench feeds the pins from the 2 x 50 ohm source, DC blocked, as every bench must,
and the LNA then settles within 1 us at every corner. The LNA needs a source impedance on
its pins: an open input is outside its operating conditions.
