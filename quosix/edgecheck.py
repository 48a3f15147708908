"""Command bench `edges`: the model against the transistors with one LO pulse edge moved.

The receiver runs at the corner and fLO that signoff sets, with the LO pulse of phase lo2p
started later by moved_on (its end kept) or made longer by moved_off, and the receive
bench's two tones, with gear integration. A moved pulse edge moves both switch instants of
its phase (at ss_cold a pulse started 5 ps later moves the turn-on by about 4.8 ps and the
turn-off by about -1.2 ps), so every switch's turn-on and turn-off is read in the same run,
from its gate crossing the corner's own switch threshold, and the model takes those instants
with the blocks' nominal figures at the same corner. The summing outputs cannot place an
error of the pattern (1, -1, 1) over the three first stages, so the third-harmonic residue
of each BB1 stage is taken as well as each output's. Each run writes edges.npz, and
`python3 -m quosix.edgecheck compare FOLDER` compares the residues that the moved edges add
to those of the run as drawn (make modelcheck).
"""

import glob
import os
import sys

import numpy as np

from quosix import bench, measure, model, paths
from quosix.agreement import transistor_deck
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
        source_start = start + k * period / model.PHASES
        on, off = paths.pulse_instants(time, measure.column(data, gate, path), level, source_start, period,
                                       f"{path}: {gate}")
        rise_mid = source_start + EDGE / 2
        d_on[k] = on - rise_mid
        d_off[k] = off - rise_mid - period / model.PHASES
    return np.tile(d_on, (2, 1)), np.tile(d_off, (2, 1))


def transistor_residues(folder, flo):
    """Third-harmonic residue per fundamental (complex, equal tones) of each output and of
    each BB1 stage, from the run's two transients."""
    tones = {}
    for label in ("fund", "third"):
        path = os.path.join(folder, f"receiver_{label}.txt")
        data = measure.read_wrdata(path)
        nodes = list(measure.OUTPUTS) + [f"xrx.{stage}" for stage in STAGES]
        tones[label] = np.array([measure.baseband_tone(data, node, flo, path) for node in nodes])
    residue = tones["third"] / tones["fund"]
    return residue[:3], residue[3:]


def db_under(residue):
    """A residue per fundamental as dB under the fundamental, HR3's sense."""
    return -20 * np.log10(np.abs(residue))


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
        outputs, stages = transistor_residues(folder, flo)
        d_on, d_off = switch_instants(folder, flo)
        predicted = model.nominal(found, d_on=d_on, d_off=d_off)
        np.savez(os.path.join(folder, "edges.npz"), flo=flo, index=index, d_on=d_on, d_off=d_off,
                 outputs=outputs, stages=stages, model_outputs=predicted["residue"][index],
                 model_stages=predicted["residue_stage1"][index])
    except (BenchError, ModelError, MeasureError, OSError, ValueError) as error:
        print(f"edges error: {error}", file=sys.stderr)
        return 1
    print(f"# fLO = {flo / 1e9:g} GHz, lo2p pulse start moved {moved_on * 1e12:g} ps, end {moved_off * 1e12:g} ps; "
          f"share {found.share[1]:.3f}, turn-on weight {found.weight[1]:.3f}, own gain {found.gain[1]:.3f} at 3 fLO")
    for k, name in enumerate(("lo1p", "lo2p", "lo3p")):
        print(f"{name}_on_ps = {d_on[0, k] * 1e12:.4g}")
        print(f"{name}_off_ps = {d_off[0, k] * 1e12:.4g}")
    names = list(measure.OUTPUTS) + list(STAGES)
    simulated = db_under(np.concatenate([outputs, stages]))
    modelled = db_under(np.concatenate([predicted["residue"][index], predicted["residue_stage1"][index]]))
    for position, name in enumerate(names):
        print(f"hr3_{name}_transistor_db = {simulated[position]:.4g}")
        print(f"hr3_{name}_model_db = {modelled[position]:.4g}")
    return 0


def compare(folder):
    """The moved edges' own residues: each moved run's residues less those of the run as
    drawn, for each output and stage, transistors against the model. The runs as drawn
    carry a residue of their own (the nominal first stage reads about 41 dB), so only the
    difference tells what the moved edge did."""
    runs = {}
    for case in ("none", "off", "on"):
        found = glob.glob(os.path.join(folder, case, "spec", "edges", "*", "edges.npz"))
        if len(found) != 1:
            raise BenchError(f"{folder}/{case}: {len(found)} edges.npz files, expected one")
        with np.load(found[0]) as saved:
            runs[case] = {key: saved[key] for key in saved.files}
    names = list(measure.OUTPUTS) + list(STAGES)
    worst = 0.0
    for case in ("off", "on"):
        moved, drawn = runs[case], runs["none"]
        print(f"# lo2p {'end' if case == 'off' else 'start'} moved: turn-on moved "
              f"{(moved['d_on'][0, 1] - drawn['d_on'][0, 1]) * 1e12:.3g} ps, turn-off "
              f"{(moved['d_off'][0, 1] - drawn['d_off'][0, 1]) * 1e12:.3g} ps")
        simulated = db_under(np.concatenate([moved["outputs"] - drawn["outputs"], moved["stages"] - drawn["stages"]]))
        modelled = db_under(np.concatenate([moved["model_outputs"] - drawn["model_outputs"],
                                            moved["model_stages"] - drawn["model_stages"]]))
        for position, name in enumerate(names):
            print(f"{case}_{name}_transistor_db = {simulated[position]:.4g}")
            print(f"{case}_{name}_model_db = {modelled[position]:.4g}")
        worst = max(worst, float(np.max(np.abs(modelled - simulated))))
    print(f"moved_edge_difference_db = {worst:.4g}")
    return worst


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "compare":
        try:
            compare(sys.argv[2])
        except (BenchError, OSError, KeyError) as error:
            print(f"edges error: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
