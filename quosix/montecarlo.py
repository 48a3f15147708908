"""The model's population against the receiver's own transistor Monte Carlo (make montecarlo).

For each point (corner and fLO) it reads the receive bench's fixed-seed samples and the model
bench's 1,000 receivers at the same corner and fLO, and prints HR3 and first-stage HR3 of
the worst output: the transistors' median with its 95% interval from the order statistics,
their lower quartile and lowest sample, and the model's median, lower quartile and 10th
percentile. The model's median must lie in the transistors' interval, and its lower
quartile no more than 1 dB above theirs.

    python3 -m quosix.montecarlo FOLDER

FOLDER holds receive_CORNER/ and model_CORNER/, as `signoff sim --out` left them.
"""

import glob
import os
import re
import sys

import numpy as np

from quosix import measure, model
from quosix.bench import BenchError
from quosix.measure import MeasureError

POINTS = (("tt", 1e9), ("ss_cold", 1.5e9))
SAMPLES = 20
FIGURES = (("hr3", "hr3_db"), ("hr3_stage1", "hr3_stage1_db"))
QUARTILE_MARGIN_DB = 1.0


def transistor_samples(folder, corner, flo, samples=SAMPLES):
    """{figure: (samples,)} from the receive bench's sample folders at the corner and fLO."""
    pattern = os.path.join(folder, f"receive_{corner}", "spec", "receive", f"{corner}_flo_*_sample_*", "post.log")
    found = {}
    for path in glob.glob(pattern):
        match = re.search(r"_flo_([0-9.e+]+)_sample_(\d+)", path)
        if not match or not np.isclose(float(match[1]), flo, rtol=1e-6):
            continue
        found[int(match[2])] = measure.read_params(path)
    if sorted(found) != list(range(1, samples + 1)):
        raise BenchError(f"{pattern}: samples {sorted(found)} at fLO = {flo:g}, expected 1 to {samples}")
    values = {}
    for name, key in FIGURES:
        missing = [k for k in found if key not in found[k]]
        if missing:
            raise BenchError(f"sample {missing[0]} at {corner} has no {key}")
        values[name] = np.array([found[k][key] for k in sorted(found)])
    return values


def model_samples(folder, corner, flo):
    """{figure: (1000,)} of the worst output at fLO, from the model bench's population file."""
    path = os.path.join(folder, f"model_{corner}", "spec", "model", corner, "model_population.npz")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with np.load(path) as saved:
        index = np.flatnonzero(np.isclose(saved["flo"], flo, rtol=1e-6))
        if index.size != 1:
            raise BenchError(f"{path}: fLO = {flo:g} is not one of the model's frequencies")
        return {name: model.worst_output(saved[name][:, index[0]]) for name, _ in FIGURES}


def summary(transistors, modelled):
    """The figures compared, for one figure at one point."""
    low, high = model.percentile_bounds(transistors, 50)
    figures = {"transistor_median": float(np.median(transistors)),
               "transistor_median_low": float(low), "transistor_median_high": float(high),
               "transistor_quartile": float(np.percentile(transistors, 25)),
               "transistor_lowest": float(np.min(transistors)),
               "model_median": float(np.median(modelled)),
               "model_quartile": float(np.percentile(modelled, 25)),
               "model_p10": float(np.percentile(modelled, 10))}
    figures["median_inside"] = bool(low <= figures["model_median"] <= high)
    figures["quartile_ok"] = bool(figures["model_quartile"] <= figures["transistor_quartile"] + QUARTILE_MARGIN_DB)
    return figures


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().split("\n\n")[2], file=sys.stderr)
        return 2
    folder = argv[1]
    status = 0
    try:
        for corner, flo in POINTS:
            transistors = transistor_samples(folder, corner, flo)
            modelled = model_samples(folder, corner, flo)
            for name, _ in FIGURES:
                found = summary(transistors[name], modelled[name])
                print(f"# {corner}, fLO = {flo / 1e9:g} GHz, {name} of the worst output, dB: "
                      f"{SAMPLES} transistor samples against 1,000 model receivers")
                for key, value in found.items():
                    if isinstance(value, bool):
                        print(f"{corner}_{name}_{key} = {int(value)}")
                    else:
                        print(f"{corner}_{name}_{key} = {value:.2f}")
                if name == "hr3" and not (found["median_inside"] and found["quartile_ok"]):
                    status = 1
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"montecarlo error: {error}", file=sys.stderr)
        return 2
    print("montecarlo: " + ("the model's median and quartile hold" if status == 0
                            else "the model's population misses the transistors'"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
