"""Command bench `model`: block Monte Carlo at the corner, then the receiver model's population.

The LO driver, core and baseband decks of quosix.blocks run on the corner's header with the
kit's mismatch sections, each instance drawing its own mismatch from the header's seed. The
copies give the model its means and sigmas (quosix.model.Blocks), and the model draws 1,000
receivers with a fixed seed and prints HR3 at the 1st percentile of the worst output, at
the worst of the model's LO frequencies from 0.5 to 1.5 GHz (row hr3_model).
"""

import csv
import os
import sys

import numpy as np

from quosix import bench, blocks, model, paths
from quosix.bench import BenchError
from quosix.model import ModelError

LODRV_COPIES = blocks.LODRV_COPIES
CORE_COPIES = 20
BASEBAND_COPIES = 20
BATCH = 5          # copies per deck where the deck starts from nodesets
SAMPLES = 1000


def relative_parts(values, reference):
    """Gain (fraction, as a log ratio) and phase (radian) parts of values / reference."""
    ratio = values / reference
    return np.stack([np.log(abs(ratio)), np.angle(ratio)], axis=-1)


def fit_edges(edges):
    """Means and covariance of the switch instants, from (copies, 2 paths, on/off).

    The two paths of a driver are alike by design, so both take the mean over all paths:
    a per-path mean would keep its own sampling error as a systematic skew between LNAs.
    """
    if edges.shape[0] < 2:
        raise BenchError("fewer than two driver copies")
    columns = edges.reshape(edges.shape[0], 4)        # on0, off0, on1, off1
    return (np.full(2, edges[:, :, 0].mean()), np.full(2, edges[:, :, 1].mean()),
            np.cov(columns, rowvar=False))


def correlation(parts):
    """Correlation of the gain and phase parts (samples, 2); zero where one has no spread."""
    spread = parts.std(axis=0)
    if np.any(spread <= 1e-15):
        return 0.0
    return float(np.corrcoef(parts[:, 0], parts[:, 1])[0, 1])


def fit_paths(gains):
    """Nominal path admittances, the sigmas of their LNA and own parts, and the correlation
    of the gain and phase parts of each.

    gains: (copies, 2 LNAs, 6 phases, F). Each path's error is taken against its mean over
    the copies. An LNA's part is the mean of its six paths' errors, and only the difference
    between the two LNAs of one core counts: a part common to both only scales the output.
        var(delta_1 - delta_2) = 2 sigma_lna^2 + 2 sigma_path^2 / 6
        var(path - its LNA's mean) = sigma_path^2 * 5 / 6
    One device sets both parts of an error (a switch's resistance turns the path's current
    as it scales it), so the parts are correlated, and the correlation is kept.
    """
    copies = gains.shape[0]
    frequencies = gains.shape[-1]
    if copies < 3:
        zeros = np.zeros((2, frequencies))
        return gains.mean(axis=0), zeros, zeros.copy(), np.zeros(frequencies), np.zeros(frequencies)
    nominal = gains.mean(axis=0)
    parts = relative_parts(gains, nominal)                 # (copies, 2, 6, F, 2)
    lna_mean = parts.mean(axis=2)                          # (copies, 2, F, 2)
    residual = parts - lna_mean[:, :, None]
    path_var = residual.var(axis=(0, 1, 2), ddof=1) * 6 / 5          # (F, 2)
    difference = lna_mean[:, 0] - lna_mean[:, 1]                     # (copies, F, 2)
    lna_var = difference.var(axis=0, ddof=1) / 2 - path_var / 6
    flat = residual.reshape(-1, frequencies, 2)
    lna_rho = np.array([correlation(difference[:, f]) for f in range(frequencies)])
    path_rho = np.array([correlation(flat[:, f]) for f in range(frequencies)])
    return nominal, np.sqrt(np.clip(lna_var, 0, None)).T, np.sqrt(path_var).T, lna_rho, path_rho


def fit_spread(values):
    """Mean and (gain, phase) sigma of complex values over copies along axis 0."""
    mean = values.mean(axis=0)
    if values.shape[0] < 2:
        return mean, np.zeros((2,) + np.shape(mean))
    parts = relative_parts(values, mean)
    return mean, np.moveaxis(parts.std(axis=0, ddof=1), -1, 0)


def batches(copies):
    """Batch sizes for a number of copies: at most BATCH each."""
    return [min(BATCH, copies - start) for start in range(0, copies, BATCH)]


def measure_blocks(folder, header, cells, copies, drawn=True, shares=True, split=True, chain="lodrv"):
    """Run the block decks and fit the model's Blocks. copies: (LO chain, core, baseband).

    With drawn set, header is the corner's own and the decks draw mismatch from the kit's
    mismatch sections, each batch with a seed of its own; otherwise every device is nominal.
    With shares set, the per-path deck runs on the plain header and gives the window rule's
    share and turn-on weight; otherwise the model keeps the handover rule. With split set as
    well, it also gives how a path's own error splits between it and the next path.
    """
    lodrv_header = blocks.mismatch_header(header, folder) if drawn else header
    bench.run_ngspice(folder, chain, blocks.lodrv_deck(lodrv_header, cells, copies[0], chain))
    edges = blocks.read_edges(os.path.join(folder, f"{chain}_edges.txt"), copies[0])
    d_on, d_off, edge_cov = fit_edges(edges)
    found = {"core": [], "baseband": []}
    for kind, count in (("core", copies[1]), ("baseband", copies[2])):
        for b, size in enumerate(batches(count)):
            name = f"{kind}{b}"
            seed_batch = b if kind == "core" else 100 + b
            deck_header = (blocks.mismatch_header(header, folder, f"header_{name}.spice", seed_batch)
                           if drawn else header)
            if kind == "core":
                bench.run_with_nodesets(folder, name, blocks.core_netlist(f"QUOSIX model: core paths, batch {b}",
                                                                           deck_header, cells, size),
                                         blocks.core_control(size, name))
                found[kind].append(blocks.read_core(folder, size, name))
            else:
                bench.run_with_nodesets(folder, name, blocks.baseband_netlist(f"QUOSIX model: baseband, batch {b}",
                                                                               deck_header, cells, size),
                                         blocks.baseband_control(size, name))
                found[kind].append(blocks.read_baseband(folder, size, name))
    y_fund, y_third, loop = (np.concatenate([batch[i] for batch in found["core"]]) for i in range(3))
    z, z_in, weights = (np.concatenate([batch[i] for batch in found["baseband"]]) for i in range(3))
    nominal_fund, lna_fund, path_fund, lna_rho_fund, path_rho_fund = fit_paths(y_fund)
    nominal_third, lna_third, path_third, lna_rho_third, path_rho_third = fit_paths(y_third)
    if drawn:
        # The mean of the copies keeps their sampling error as a fixed error of every path,
        # so the nominal admittances come from one core with nominal devices.
        bench.run_with_nodesets(folder, "core_nominal", blocks.core_netlist("QUOSIX model: nominal core paths",
                                                                            header, cells, 1),
                                 blocks.core_control(1, "core_nominal"))
        typical = blocks.read_core(folder, 1, "core_nominal")
        nominal_fund, nominal_third, loop = typical[0][0], typical[1][0], typical[2]
    z_mean, z_sigma = fit_spread(z)
    w_mean, w_sigma = fit_spread(weights)                 # (2,), (2 parts, 2 inputs)
    fitted = model.Blocks(d_on=d_on, d_off=d_off, edge_cov=edge_cov, flo=blocks.FREQUENCIES,
                          y_fund=nominal_fund, y_third=nominal_third,
                          lna_sigma=np.stack([lna_fund, lna_third]), path_sigma=np.stack([path_fund, path_third]),
                          z=complex(z_mean), z_sigma=np.asarray(z_sigma), weights=w_mean,
                          weight_sigma=np.asarray(w_sigma).T, z_in=complex(z_in.mean()), z_loop=loop.mean(axis=0),
                          lna_rho=np.stack([lna_rho_fund, lna_rho_third]),
                          path_rho=np.stack([path_rho_fund, path_rho_third]))
    fitted.copies = {"y_fund": y_fund, "y_third": y_third, "z": z, "weights": weights}
    rule = None
    if shares:
        nominal = paths.at_frequency((nominal_fund, nominal_third), paths.FLO) if split else None
        rule = paths.measure_shares(folder, header, cells, nominal=nominal)
        fitted.share, fitted.weight, fitted.gain = (tuple(rule[h][name] for h in ("fund", "third"))
                                                    for name in ("share", "weight", "gain"))
        if split:
            fitted.transfer = tuple((complex(rule[h]["own"]), complex(rule[h]["next"])) for h in ("fund", "third"))
    return fitted, edges, rule


def block_figures(found, edges):
    """The block benches' figures that the model stands on."""
    # gap from each path's turn-off to the next phase's turn-on, copy k+1 standing in for it
    gap = (np.roll(edges[:, :, 0], -1, axis=0) - edges[:, :, 1]).ravel()
    third = int(np.argmax(found.flo))
    return {
        "turnoff_sigma_ps": edges[:, :, 1].std(ddof=1) * 1e12,
        "turnon_sigma_ps": edges[:, :, 0].std(ddof=1) * 1e12,
        "gap_mean_ps": gap.mean() * 1e12,
        "lna_gain_sigma_pct": found.lna_sigma[1, 0, third] * 100,
        "lna_phase_sigma_deg": np.degrees(found.lna_sigma[1, 1, third]),
        "path_gain_sigma_pct": found.path_sigma[1, 0, third] * 100,
        "path_phase_sigma_deg": np.degrees(found.path_sigma[1, 1, third]),
        "bb1_sigma_pct": found.z_sigma[0] * 100,
        "sum_sigma_pct": float(np.max(found.weight_sigma[:, 0])) * 100,
    }


def write_curves(path, flo, low, median, nominal_figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flo_ghz", "hr3_p1_db", "hr3_median_db", "hr3_nominal_db", "gain_nominal_db"])
        for f, freq in enumerate(flo):
            writer.writerow([f"{freq / 1e9:.4f}", f"{low[f]:.3f}", f"{median[f]:.3f}",
                             f"{np.min(nominal_figures['hr3'][f]):.3f}", f"{np.min(nominal_figures['gain'][f]):.4f}"])


def budget(found, seed, summary):
    """HR3 at the 1st percentile of the worst output with each error source alone, at the
    frequency where the whole population is worst, with the same draws (the same seed)."""
    index = model.frequency_index(found, summary["hr3_p1_flo_ghz"] * 1e9)
    figures = {}
    for source in model.SOURCES:
        alone = model.population(found, SAMPLES, seed, sources=(source,))
        figures[f"budget_{source}_db"] = float(np.percentile(model.worst_output(alone["hr3"][:, index]), 1))
    return figures


def rule_figures(rule):
    """The per-path deck's figures: share, turn-on weight and own gain at fLO and 3 fLO."""
    figures = {}
    for harmonic in ("fund", "third"):
        for name in ("share", "weight", "gain", "residual"):
            figures[f"{name}_{harmonic}"] = rule[harmonic][name]
    # a path's own error in the switching receiver: kept by it, and passed to the next path
    for harmonic in ("fund", "third"):
        for part in ("own", "next"):
            figures[f"{part}_{harmonic}_mag"] = abs(rule[harmonic][part])
            figures[f"{part}_{harmonic}_deg"] = float(np.degrees(np.angle(rule[harmonic][part])))
    for name, value in rule["moves"].items():
        figures[f"moved_{name}_ps"] = value * 1e12
    return figures


def main(argv):
    # the LO chain whose timing population the model takes: today's drivers fed from the
    # bench's six phases, or the generator's slicers ahead of them (model_g)
    chain = argv[0] if argv else "lodrv"
    if len(argv) > 1 or chain not in blocks.CHAINS:
        print(f"usage: python3 -m quosix.modelbench [{'|'.join(blocks.CHAINS)}]", file=sys.stderr)
        return 2
    try:
        folder, header, cells = bench.signoff_paths()
        # a nominal run has no seed of its own; the population then uses seed 1
        seed = int(os.environ.get("SIGNOFF_SEED") or "1")
        found, edges, rule = measure_blocks(folder, header, cells, (LODRV_COPIES, CORE_COPIES, BASEBAND_COPIES),
                                            chain=chain)
        figures = {**block_figures(found, edges), **rule_figures(rule)}
        drawn = model.population(found, SAMPLES, seed)
        summary, low, median = model.percentile_figures(drawn, found.flo)
        figures.update(budget(found, seed, summary))
        typical = model.nominal(found)
        write_curves(os.path.join(folder, "model_curves.csv"), found.flo, low, median, typical)
        np.savez(os.path.join(folder, "model_blocks.npz"), edges=edges,
                 **{name: value for name, value in vars(found).items() if name != "copies"},
                 **{f"copies_{name}": value for name, value in found.copies.items()})
        np.savez(os.path.join(folder, "model_population.npz"), flo=found.flo, **drawn)
    except (BenchError, ModelError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1
    print(f"# receiver model, {SAMPLES} samples (seed {seed}), blocks from {LODRV_COPIES} LO chains ({chain}), "
          f"{CORE_COPIES} cores and {BASEBAND_COPIES} baseband copies with drawn mismatch")
    summary["hr3_nominal_db"] = float(np.min(typical["hr3"]))
    summary["gain_nominal_db"] = float(np.min(typical["gain"]))
    for name, value in {**summary, **figures}.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
