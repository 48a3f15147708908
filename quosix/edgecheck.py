"""Command bench `edges`: the model against the transistors with one LO edge moved alone.

The receiver runs at the corner and fLO that signoff sets, with the LO pulse of phase lo2p
started later by moved_on (its end kept) or made longer by moved_off, and the receive
bench's two tones. The model takes the blocks' nominal figures at the same corner and the
same move of both switch instants of that phase's driver. The transistor runs use gear
integration, as a second opinion on the edge's own effect beside the receive bench's
damped trapezoidal one. A whole phase delayed moves both edges and cannot tell the window
rules apart; one edge alone can. It prints HR3 of the transistors, of the model, and of the
model under the set-aside turn-on rule.
"""

import os
import sys

import numpy as np

from quosix import bench, measure, model
from quosix.agreement import output_tones, transistor_deck
from quosix.bench import BenchError
from quosix.measure import MeasureError
from quosix.model import ModelError
from quosix.modelbench import measure_blocks

PHASE = 1          # lo2p, in time order
PULSE = "vlo2p s2p 0 pulse(0 {{vdd}} {{1*tlo/6+{on:.6e}}} 25p 25p {{tlo/6-25p+{off:.6e}-{on:.6e}}} {{tlo}})"


def parameter(name, default):
    value = os.environ.get(f"SIGNOFF_{name.upper()}") or os.environ.get(f"SIGNOFF_{name}")
    return float(value) if value else default


def transistor_hr3(folder, flo):
    _, fund = output_tones(folder, "fund", flo, flo + measure.OFFSET)
    _, third = output_tones(folder, "third", flo, 3 * flo + measure.OFFSET)
    return np.array([measure.db(abs(a) / abs(b)) for a, b in zip(fund, third)])


def main():
    try:
        folder, header, cells = bench.signoff_paths()
        flo = parameter("flo", 1.5e9)
        moved_on = parameter("moved_on", 0.0)
        moved_off = parameter("moved_off", 0.0)
        found, _ = measure_blocks(folder, header, cells, (2, 1, 1), drawn=False)
        index = model.frequency_index(found, flo)
        shift_on = np.zeros((2, model.PHASES))
        shift_off = np.zeros((2, model.PHASES))
        shift_on[:, PHASE] = moved_on
        shift_off[:, PHASE] = moved_off
        predicted = model.nominal(found, shift_on, shift_off)["hr3"][index]
        other_rule = model.nominal(found, shift_on, shift_off, rule="turn_on")["hr3"][index]
        line = PULSE.format(on=moved_on, off=moved_off)
        bench.run_ngspice(folder, "receiver", transistor_deck(header, cells, flo, "QUOSIX edge check", third=True,
                                                              lo_lines={"vlo2p": line}, options=("method=gear",)))
        simulated = transistor_hr3(folder, flo)
    except (BenchError, ModelError, MeasureError, OSError, ValueError) as error:
        print(f"edges error: {error}", file=sys.stderr)
        return 1
    print(f"# fLO = {flo / 1e9:g} GHz, lo2p turn-on moved {moved_on * 1e12:g} ps, turn-off {moved_off * 1e12:g} ps")
    print(f"gap_mean_ps = {(found.d_on[0] - found.d_off[0]) * 1e12:.4g}")
    for index, name in enumerate(measure.OUTPUTS):
        print(f"hr3_{name}_transistor_db = {simulated[index]:.4g}")
        print(f"hr3_{name}_model_db = {predicted[index]:.4g}")
        print(f"hr3_{name}_turn_on_rule_db = {other_rule[index]:.4g}")
    print(f"hr3_transistor_db = {np.min(simulated):.4g}")
    print(f"hr3_model_db = {np.min(predicted):.4g}")
    print(f"hr3_turn_on_rule_db = {np.min(other_rule):.4g}")
    print(f"hr3_difference_db = {np.max(abs(predicted - simulated)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
