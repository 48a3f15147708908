"""Command bench `edges`: the model against the transistors with one LO pulse edge moved.

The receiver runs at the corner and fLO that signoff sets, with the LO pulse of phase lo2p
started later by moved_on (its end kept) or made longer by moved_off, and the receive
bench's two tones, with gear integration. A moved pulse edge moves both switch instants of
its phase (at ss_cold a pulse started 5 ps later moves the turn-on by about 4.8 ps and the
turn-off by about -1.2 ps), so every switch's turn-on and turn-off is read in the same run,
from its gate crossing the corner's own switch threshold, and the model takes those instants
with the blocks' nominal figures at the same corner and the share and turn-on weight of its
per-path deck. The summing outputs cannot place an error of the pattern (1, -1, 1) over the
three first stages, so the third-harmonic residue of each BB1 stage is compared as well as
each output's.
"""

import os
import sys

import numpy as np

from quosix import bench, measure, model, paths
from quosix.agreement import output_tones, transistor_deck
from quosix.bench import BenchError
from quosix.measure import MeasureError
from quosix.model import ModelError
from quosix.modelbench import measure_blocks

PHASE = 1          # lo2p, in time order
PULSE = "vlo2p s2p 0 pulse(0 {{vdd}} {{1*tlo/6+{on:.6e}}} 25p 25p {{tlo/6-25p+{off:.6e}-{on:.6e}}} {{tlo}})"
EDGE = 25e-12      # the bench pulses' edges; their 50% points are the model's time origin
GATES = [f"v(xrx.{gate})" for gate in paths.PHASES]
STAGES = ("va", "vb", "vc")
# nominal switch at the channel's common mode, for the corner's threshold
REFERENCE = ["xreference refd vdd refs 0 sg13_lv_nmos w=56u l=0.13u ng=8 mm_ok=0",
             f"vrefs refs 0 {paths.CHANNEL}", f"vrefd refd 0 {paths.CHANNEL + 0.005}"]
THRESHOLD = ["let vth = @n.xreference.nsg13_lv_nmos[vth]", "echo \"vth = $&vth\" > receiver_params.txt"]


def parameter(name, default):
    value = os.environ.get(f"SIGNOFF_{name.upper()}") or os.environ.get(f"SIGNOFF_{name}")
    return float(value) if value else default


def switch_instants(folder, flo):
    """Every phase's turn-on and turn-off (2, 6), from the LO pulses' unmoved 50% points."""
    path = os.path.join(folder, "receiver_fund.txt")
    data = measure.read_wrdata(path)
    level = paths.CHANNEL + measure.read_params(os.path.join(folder, "receiver_params.txt"))["vth"]
    period = 1 / flo
    time = measure.column(data, "time", path)
    # the pulses that the LO sources start three periods before the run ends
    start = (np.floor(time[-1] / period) - 3) * period
    d_on = np.zeros(model.PHASES)
    d_off = np.zeros(model.PHASES)
    for k, gate in enumerate(GATES):
        voltage = measure.column(data, gate, path)
        rises = paths.crossings(time, voltage, level, True)
        source_start = start + k * period / model.PHASES
        first = rises[(rises >= source_start) & (rises < source_start + period)]
        falls = paths.crossings(time, voltage, level, False)
        if first.size != 1 or not np.any(falls > first[0]):
            raise BenchError(f"{path}: {gate} has no single pulse above {level:.3f} V in the last period")
        rise_mid = source_start + EDGE / 2
        d_on[k] = first[0] - rise_mid
        d_off[k] = falls[falls > first[0]][0] - rise_mid - period / model.PHASES
    return np.tile(d_on, (2, 1)), np.tile(d_off, (2, 1))


def transistor_hr3(folder, flo):
    """HR3 of each output and of each BB1 stage, dB."""
    figures = {}
    tones = {}
    for label, freq in (("fund", flo + measure.OFFSET), ("third", 3 * flo + measure.OFFSET)):
        path = os.path.join(folder, f"receiver_{label}.txt")
        data = measure.read_wrdata(path)
        tones[label] = [measure.baseband_tone(data, name, flo, path) for name in measure.OUTPUTS + STAGES]
    for index, name in enumerate(measure.OUTPUTS + STAGES):
        figures[name] = measure.db(abs(tones["fund"][index]) / abs(tones["third"][index]))
    return np.array([figures[name] for name in measure.OUTPUTS]), np.array([figures[name] for name in STAGES])


def main():
    try:
        folder, header, cells = bench.signoff_paths()
        flo = parameter("flo", 1.5e9)
        moved_on = parameter("moved_on", 0.0)
        moved_off = parameter("moved_off", 0.0)
        found, _, _ = measure_blocks(folder, header, cells, (2, 1, 1), drawn=False)
        index = model.frequency_index(found, flo)
        line = PULSE.format(on=moved_on, off=moved_off)
        probes = GATES + [f"v(xrx.{stage}{side})" for stage in STAGES for side in "pn"]
        bench.run_ngspice(folder, "receiver", transistor_deck(header, cells, flo, "QUOSIX edge check", third=True,
                                                              lo_lines={"vlo2p": line}, options=("method=gear",),
                                                              probes=probes, extra=REFERENCE, after=THRESHOLD))
        outputs, stages = transistor_hr3(folder, flo)
        d_on, d_off = switch_instants(folder, flo)
        predicted = model.nominal(found, d_on=d_on, d_off=d_off)
        model_outputs = predicted["hr3"][index]
        model_stages = predicted["hr3_stage1"][index]
    except (BenchError, ModelError, MeasureError, OSError, ValueError) as error:
        print(f"edges error: {error}", file=sys.stderr)
        return 1
    print(f"# fLO = {flo / 1e9:g} GHz, lo2p pulse start moved {moved_on * 1e12:g} ps, end {moved_off * 1e12:g} ps; "
          f"share {found.share[1]:.3f}, turn-on weight {found.weight[1]:.3f} at 3 fLO")
    print(f"lo2p_on_ps = {d_on[0, PHASE] * 1e12:.4g}")
    print(f"lo2p_off_ps = {d_off[0, PHASE] * 1e12:.4g}")
    print(f"lo1p_off_ps = {d_off[0, 0] * 1e12:.4g}")
    print(f"lo3p_on_ps = {d_on[0, 2] * 1e12:.4g}")
    for names, simulated, modelled in ((measure.OUTPUTS, outputs, model_outputs), (STAGES, stages, model_stages)):
        for position, name in enumerate(names):
            print(f"hr3_{name}_transistor_db = {simulated[position]:.4g}")
            print(f"hr3_{name}_model_db = {modelled[position]:.4g}")
    print(f"hr3_transistor_db = {np.min(outputs):.4g}")
    print(f"hr3_model_db = {np.min(model_outputs):.4g}")
    print(f"hr3_difference_db = {np.max(abs(model_outputs - outputs)):.4g}")
    print(f"hr3_stage_difference_db = {np.max(abs(model_stages - stages)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
