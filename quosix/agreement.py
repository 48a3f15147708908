"""Command bench `agreement`: the model's conversion gain against the transistor receiver.

At the corner and the LO frequency that signoff sets (.param flo), it runs the whole
receiver with a -40 dBm tone at fLO + 10 MHz (one transient with the receive bench's length,
LO sources, solver and tone measurement), and the model with the blocks' nominal figures
from the same corner (one core with its BB1 stages, one baseband copy, the LO driver bench's
switch instants).
It prints the largest difference of the three outputs' gains, in dB.
"""

import os
import sys

import numpy as np

from quosix import bench, measure, model
from quosix.bench import BenchError
from quosix.measure import MeasureError
from quosix.model import ModelError
from quosix.modelbench import measure_blocks

TONE = 4.472e-3   # -40 dBm available from 2 x 50 ohm, peak EMF of each half
# largest steps of the receive bench: a hundredth of the LO period, and 5 ps in the third-harmonic run
STEPS_PER_PERIOD = 100
THIRD_STEP = 5e-12


def transistor_deck(header, cells, flo, title="QUOSIX agreement: the receiver at one tone", third=False,
                    lo_lines=None, options=(), probes=(), extra=(), after=()):
    """The receive bench's fixture, LO sources and transients: a tone at fLO + 10 MHz, and
    with third set a second run at 3 fLO + 10 MHz. lo_lines replaces lines of the fixture
    by their first word (an LO source moved by a check), and each must be found. probes are
    more signals to write, extra more lines of the netlist, after more control lines."""
    fixture = bench.fixture("lo_run.inc")
    for name, line in (lo_lines or {}).items():
        found = [index for index, old in enumerate(fixture) if old.split()[:1] == [name]]
        if len(found) != 1:
            raise BenchError(f"the receiver's fixture has {len(found)} lines {name}")
        fixture[found[0]] = line
    signals = " ".join(["v(rfp)", "v(rfn)"] + [f"v({name}{side})" for name in measure.OUTPUTS for side in "pn"]
                       + list(probes))
    step = f"{1 / (STEPS_PER_PERIOD * flo):.6e}"
    stop = f"{measure.WINDOW[1]:.6e}"
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"save {signals}", f"tran {step} {stop} 0 {step}", f"wrdata receiver_fund.txt {signals}"]
    if third:
        f3 = 3 * flo + measure.OFFSET
        control += [f"alter @vsp[sin] = [ 0 {TONE} {f3:.6e} ]", f"alter @vsn[sin] = [ 0 {-TONE} {f3:.6e} ]",
                    f"tran {THIRD_STEP:.6e} {stop} 0 {THIRD_STEP:.6e}", f"wrdata receiver_third.txt {signals}"]
    return (bench.deck_head(title, header) + [f".option {option}" for option in ("klu",) + tuple(options)]
            + [bench.receiver_text(cells),
               f".param flo={flo:.6e} frf={flo + measure.OFFSET:.6e} vhalf={TONE} fblk=1e9 vblk=0"]
            + fixture + list(extra) + control + list(after) + [".endc", ".end"])


def output_tones(folder, label, flo, freq):
    """The RF pins' tone at freq and each output's at the offset, from receiver_LABEL.txt."""
    path = os.path.join(folder, f"receiver_{label}.txt")
    data = measure.read_wrdata(path)
    rf = measure.rf_tone(data, freq, path)
    return rf, np.array([measure.baseband_tone(data, name, flo, path) for name in measure.OUTPUTS])


def transistor_gains(folder, flo):
    rf, out = output_tones(folder, "fund", flo, flo + measure.OFFSET)
    return np.array([measure.db(abs(value) / abs(rf)) for value in out])


def model_gains(found, flo):
    return model.nominal(found)["gain"][model.frequency_index(found, flo)]


def main():
    try:
        folder, header, cells = bench.signoff_paths()
        flo = float(os.environ.get("SIGNOFF_FLO", "nan"))
        if not np.isfinite(flo):
            raise BenchError("SIGNOFF_FLO is not set: the row gives fLO")
        # nominal blocks: how a path's own error splits does not count, so that run is left out
        found, _, _ = measure_blocks(folder, header, cells, (2, 1, 1), drawn=False, split=False)
        predicted = model_gains(found, flo)
        bench.run_ngspice(folder, "receiver", transistor_deck(header, cells, flo))
        simulated = transistor_gains(folder, flo)
    except (BenchError, ModelError, MeasureError, OSError, ValueError) as error:
        print(f"agreement error: {error}", file=sys.stderr)
        return 1
    errors = predicted - simulated
    worst = int(np.argmax(abs(errors)))
    print(f"# fLO = {flo / 1e9:g} GHz: model on nominal blocks against the transistor receiver")
    for index, name in enumerate(measure.OUTPUTS):
        print(f"gain_{name}_model_db = {predicted[index]:.4g}")
        print(f"gain_{name}_transistor_db = {simulated[index]:.4g}")
    print(f"gain_error_db = {abs(errors[worst]):.4g}")
    print(f"gain_error_signed_db = {errors[worst]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
