"""Receiver model of QUOSIX: conversion gain and HR3 from the blocks' figures.

Time runs over one LO period T = 1/fLO. Phase k = 0..5 (lo1p lo2p lo3p lo1n lo2n lo3n) is
high from k T/6 to (k+1) T/6 at its 50% points. Each LNA feeds one mixer path on every
phase (PATH_MAP), and path (l, k) conducts from

    on[l, k]  = k T/6 + d_on[l, k]          off[l, k] = (k+1) T/6 + d_off[l, k]

where d_on and d_off are the switch instants that the lodrv bench measures from the LO
pulse's edges. The LNA output is a current source: while no path conducts its charge waits
on the node and goes to the next path, so each path's window on its LNA node starts at the
previous path's turn-off, or at the middle of the overlap where the two conduct together,

    b[l, k] = off[l, k-1]                        if on[l, k] >= off[l, k-1]
            = (on[l, k] + off[l, k-1]) / 2       otherwise

and ends at the next path's start b[l, k+1]. The window's Fourier coefficient at the n-th
LO harmonic is

    c_n = (1/T) integral over [b_k, b_k+1] of exp(-j n w t) dt
        = (exp(-j n w b_k) - exp(-j n w b_k+1)) / (j 2 pi n)

A tone V cos((n w + dw) t) across the RF pins gives a path current Y(n fLO) V (Y: the
current into the BB1 stage per volt at the pins, LNA and switch division included), and
the window moves it to the offset dw with the phasor Y conj(c_n) V. Stage X adds its paths,
BB1 turns current into voltage, and the summing stages weigh two stages each:

    I_X(n) = sum over the paths (l, k) of X of Y[l, k](n fLO) conj(c_n[l, k])
    V_X(n) = Z_X I_X(n)
    out1 = w1a V_A - w1b V_C,  out2 = w2a V_A + w2b V_B,  out3 = w3a V_B + w3b V_C

Conversion gain is |out(1)| per volt at the pins, HR3 = |out(1)| / |out(3)| for equal
tones, and first-stage HR3 = |V_X(1)| / |V_X(3)|.

Mismatch: each population sample draws the switch instants of every phase from the
covariance that the driver copies show (the two paths of one phase share their driver),
a relative error of each LNA common to its six paths, one of each path, and relative
errors of each BB1 and SUM weight, as gain and phase parts from the blocks' sigmas. One
standard normal draw serves a device at every frequency.
"""

from dataclasses import dataclass

import numpy as np
from scipy.stats import binom

PHASES = 6
STAGE_INDEX = {"a": 0, "b": 1, "c": 2}
# stage and sign of the path that each LNA feeds on LO phase k, from the phase map: LNA 1
# through mixers a1 b1 c1, LNA 2 through c2 (on the reversed first pair), a2 and b2
PATH_MAP = {
    0: (("a", 1), ("b", 1), ("c", 1), ("a", -1), ("b", -1), ("c", -1)),
    1: (("c", -1), ("a", 1), ("b", 1), ("c", 1), ("a", -1), ("b", -1)),
}
# each output as (stage, sign) of its summing inputs a and b: out1 takes VC crossed
OUTPUT_MAP = (((0, 1), (2, -1)), ((0, 1), (1, 1)), ((1, 1), (2, 1)))
OUTPUTS = ("out1", "out2", "out3")


class ModelError(Exception):
    pass


def ideal_coefficient(k):
    """Coefficient b_k of the ideal one-third-duty effective LO (+1, 0, -1, 0) at harmonic k,
    as a fraction of the unit square wave's amplitude: b_k = (4 / (k pi)) sin(k pi / 3)."""
    if k % 2 == 0:
        return 0.0
    return 4 / (k * np.pi) * np.sin(k * np.pi / 3)


def stage_matrix():
    """(2, 6, 3) matrix M with M[l, k, X] = 1 where path (l, k) feeds stage X."""
    matrix = np.zeros((2, PHASES, 3))
    for lna in (0, 1):
        for k, (stage, _) in enumerate(PATH_MAP[lna]):
            matrix[lna, k, STAGE_INDEX[stage]] = 1
    return matrix


def path_signs():
    return np.array([[sign for _, sign in PATH_MAP[lna]] for lna in (0, 1)], dtype=float)


def instants(d_on, d_off, period):
    """Absolute turn-on and turn-off instants (..., 2, 6) of every path in one period."""
    start = np.arange(PHASES) * period / PHASES
    return start + d_on, start + period / PHASES + d_off


def windows(on, off, period, rule="handover"):
    """Start and end (..., 2, 6) of each path's window on its LNA node.

    rule "handover" is the model's (previous turn-off in a gap, middle of an overlap);
    "turn_on" is the rule that the design review set aside (each window from its own
    turn-on to the next path's), kept so that the checks can tell the two apart.
    """
    previous_off = np.roll(off, 1, axis=-1)
    previous_off[..., 0] -= period
    if rule == "handover":
        start = np.where(on >= previous_off, previous_off, (on + previous_off) / 2)
    elif rule == "turn_on":
        start = np.array(on, dtype=float)
    else:
        raise ModelError(f"no window rule {rule!r}")
    end = np.roll(start, -1, axis=-1)
    end[..., -1] += period
    if np.any(end <= start):
        raise ModelError("a window has no length: the switch instants are out of order")
    return start, end


def coefficient(n, start, end, period):
    """Fourier coefficient at the n-th LO harmonic of the unit window [start, end]."""
    omega = 2 * np.pi / period
    return (np.exp(-1j * n * omega * start) - np.exp(-1j * n * omega * end)) / (2j * np.pi * n)


def stage_currents(admittance, start, end, period, n):
    """I_X(n) (..., 3): each stage's current at the offset per volt of a tone at n fLO."""
    terms = admittance * np.conj(coefficient(n, start, end, period))
    return np.einsum("...lk,lkx->...x", terms, stage_matrix())


def outputs(stage_voltage, weights):
    """The summing outputs (..., 3) from the stage voltages (..., 3) and weights (..., 3, 2)."""
    result = []
    for index, ((first, sign_a), (second, sign_b)) in enumerate(OUTPUT_MAP):
        result.append(weights[..., index, 0] * sign_a * stage_voltage[..., first]
                      + weights[..., index, 1] * sign_b * stage_voltage[..., second])
    return np.stack(result, axis=-1)


def db(value):
    value = np.asarray(value, dtype=float)
    if np.any(~np.isfinite(value)) or np.any(value <= 0):
        raise ModelError("a ratio to take in dB is not positive and finite")
    return 20 * np.log10(value)


def response(flo, d_on, d_off, y_fund, y_third, z, weights, rule="handover"):
    """Gain, HR3 and first-stage HR3 at one LO frequency.

    d_on, d_off, y_fund, y_third: (..., 2, 6); z: (..., 3); weights: (..., 3, 2). Returns
    dB arrays: gain (..., 3) and hr3 (..., 3) per output, hr3_stage1 (..., 3) per stage.
    """
    period = 1 / flo
    on, off = instants(d_on, d_off, period)
    start, end = windows(on, off, period, rule)
    stage_fund = z * stage_currents(y_fund, start, end, period, 1)
    stage_third = z * stage_currents(y_third, start, end, period, 3)
    out_fund = outputs(stage_fund, weights)
    out_third = outputs(stage_third, weights)
    return {"gain": db(abs(out_fund)),
            "hr3": db(abs(out_fund) / abs(out_third)),
            "hr3_stage1": db(abs(stage_fund) / abs(stage_third))}


def worst_output(values):
    """The worst (lowest) output along the last axis, whatever the outputs' order."""
    return np.min(values, axis=-1)


@dataclass
class Blocks:
    """What the block benches measured, at one corner.

    d_on, d_off: (2,) mean switch instants of the two paths of one driver (LNA 1's, LNA 2's)
        from the LO pulse's 50% points, s.
    edge_cov: (4, 4) covariance of (on of path 0, off of path 0, on of path 1, off of
        path 1) over driver copies, s^2.
    flo: (F,) LO frequencies.
    y_fund, y_third: (2, 6, F) nominal path admittances at fLO and 3 fLO, A/V, signed.
    lna_sigma, path_sigma: (2 harmonics, 2 parts, F) sigmas of the relative error common to
        an LNA's paths and of each path's own, as gain (fraction) and phase (radian) parts.
    z: complex BB1 transimpedance at the offset; z_sigma: (2,) gain and phase sigma.
    weights: (2,) complex SUM weights of inputs a and b; weight_sigma: (2 inputs, 2 parts).
    z_in: complex BB1 input impedance at the offset, ohm per ampere of differential current.
    z_loop: (2, F) impedance around each LNA's output loop at fLO (its node against the
        path in series), from the core bench's run with resistors added in series.
    """
    d_on: np.ndarray
    d_off: np.ndarray
    edge_cov: np.ndarray
    flo: np.ndarray
    y_fund: np.ndarray
    y_third: np.ndarray
    lna_sigma: np.ndarray
    path_sigma: np.ndarray
    z: complex
    z_sigma: np.ndarray
    weights: np.ndarray
    weight_sigma: np.ndarray
    z_in: complex = 0j
    z_loop: np.ndarray = None


def translated_impedance(blocks, f):
    """Impedance (2,) that each LNA's fLO current meets from the BB1 inputs at the offset.

    The switches move the BB1 input voltage V_X at the offset back up to fLO on each LNA
    node, through the same windows: V_l = sum over l's paths p of s_p c_p V_X(p), with
    V_X = z_in sum over X's paths q of s_q conj(c_q) I for equal LNA currents I. With
    ideal windows this is 12 |c0|^2 (1 + exp(j pi/3)) z_in = (0.46 + 0.26j) z_in, c0 the
    coefficient of a T/6 window. At 3 fLO the sum over X's paths vanishes, so only fLO
    sees it. Nominal windows are taken.
    """
    period = 1 / blocks.flo[f]
    d_on = np.asarray(blocks.d_on)[:, None] + np.zeros((2, PHASES))
    d_off = np.asarray(blocks.d_off)[:, None] + np.zeros((2, PHASES))
    start, end = windows(*instants(d_on, d_off, period), period)
    signed = path_signs() * coefficient(1, start, end, period)          # s_p c_p
    per_stage = np.einsum("lk,lkx->x", np.conj(signed), stage_matrix())  # sum of s_q conj(c_q)
    return blocks.z_in * np.einsum("lk,lkx,x->l", signed, stage_matrix(), per_stage)


def loaded_fundamental(blocks, f):
    """Path admittances at fLO with the translated BB1 impedance in each LNA's loop:
    Y' = Y z_loop / (z_loop + z_t), the current that the LNA node keeps for itself rising."""
    if blocks.z_loop is None:
        return blocks.y_fund[..., f]
    loop = blocks.z_loop[:, f]
    return blocks.y_fund[..., f] * (loop / (loop + translated_impedance(blocks, f)))[:, None]


def frequency_index(blocks, flo):
    """Index of fLO among the blocks' LO frequencies; fails if it is not one of them."""
    index = np.flatnonzero(np.isclose(blocks.flo, flo, rtol=1e-6))
    if index.size != 1:
        raise ModelError(f"fLO = {flo:g} Hz is not one of the model's frequencies")
    return int(index[0])


def relative_error(normal, sigma):
    """1 + gain error, turned by the phase error: normal (..., 2) standard draws, sigma (2,)."""
    return (1 + normal[..., 0] * sigma[0]) * np.exp(1j * normal[..., 1] * sigma[1])


def draw(blocks, samples, seed):
    """A population of `samples` receivers: switch instants and every block's errors."""
    rng = np.random.default_rng(seed)
    mean = np.array([blocks.d_on[0], blocks.d_off[0], blocks.d_on[1], blocks.d_off[1]])
    edges = rng.multivariate_normal(mean, blocks.edge_cov, size=(samples, PHASES), method="eigh")
    # edges[s, k] = (on0, off0, on1, off1) for phase k: path 0 feeds LNA 1, path 1 LNA 2
    d_on = np.stack([edges[..., 0], edges[..., 2]], axis=1)
    d_off = np.stack([edges[..., 1], edges[..., 3]], axis=1)
    return {"d_on": d_on, "d_off": d_off,
            "lna": rng.standard_normal((samples, 2, 1, 2)),
            "path": rng.standard_normal((samples, 2, PHASES, 2)),
            "z": rng.standard_normal((samples, 3, 2)),
            "weights": rng.standard_normal((samples, 3, 2, 2))}


def population(blocks, samples=1000, seed=1):
    """Gain and HR3 (samples, F, 3) of a drawn population at each of the blocks' frequencies."""
    drawn = draw(blocks, samples, seed)
    z = blocks.z * relative_error(drawn["z"], blocks.z_sigma)
    weights = blocks.weights * np.stack([relative_error(drawn["weights"][..., i, :], blocks.weight_sigma[i])
                                         for i in (0, 1)], axis=-1)
    result = {"gain": [], "hr3": [], "hr3_stage1": []}
    for f, flo in enumerate(blocks.flo):
        admittance = []
        for h, nominal in enumerate((loaded_fundamental(blocks, f), blocks.y_third[..., f])):
            error = (relative_error(drawn["lna"], blocks.lna_sigma[h, :, f])
                     * relative_error(drawn["path"], blocks.path_sigma[h, :, f]))
            admittance.append(nominal * error)
        figures = response(flo, drawn["d_on"], drawn["d_off"], admittance[0], admittance[1], z, weights)
        for name in result:
            result[name].append(figures[name])
    return {name: np.stack(values, axis=1) for name, values in result.items()}


def nominal(blocks, shift_on=0.0, shift_off=0.0, rule="handover"):
    """Gain and HR3 (F, 3) of the nominal receiver, every block at its mean.

    shift_on, shift_off: (2, 6) moves of single switch instants, s, as a bench that moves
    one LO pulse's edge would make them.
    """
    z = np.full(3, blocks.z)
    weights = np.broadcast_to(blocks.weights, (3, 2))
    d_on = np.asarray(blocks.d_on)[:, None] + np.zeros((2, PHASES)) + shift_on
    d_off = np.asarray(blocks.d_off)[:, None] + np.zeros((2, PHASES)) + shift_off
    result = {"gain": [], "hr3": [], "hr3_stage1": []}
    for f, flo in enumerate(blocks.flo):
        figures = response(flo, d_on, d_off, loaded_fundamental(blocks, f), blocks.y_third[..., f], z, weights,
                           rule)
        for name in result:
            result[name].append(figures[name])
    return {name: np.stack(values) for name, values in result.items()}


def percentile_bounds(values, percent=1.0, confidence=0.95):
    """Two-sided confidence bounds of a percentile from the order statistics of the samples.

    The number of samples under the true percentile is binomial (n, percent/100), so the
    sorted samples at its two tail quantiles bound the percentile with that confidence.
    """
    ordered = np.sort(np.asarray(values))
    n = ordered.size
    low = int(binom.ppf((1 - confidence) / 2, n, percent / 100))
    high = int(binom.ppf((1 + confidence) / 2, n, percent / 100))
    return ordered[max(low - 1, 0)], ordered[min(high, n - 1)]


def percentile_figures(population_figures, flo, percent=1.0):
    """The population's figures: HR3 at the percentile of the worst output at each frequency,
    its worst frequency, the median there, and 95% bounds of the percentile there."""
    hr3 = worst_output(population_figures["hr3"])            # (samples, F)
    low = np.percentile(hr3, percent, axis=0)
    median = np.median(hr3, axis=0)
    worst = int(np.argmin(low))
    bounds = percentile_bounds(hr3[:, worst], percent)
    stage1 = worst_output(population_figures["hr3_stage1"])
    gain = worst_output(population_figures["gain"])
    return {"hr3_p1_db": float(low[worst]),
            "hr3_p1_lower_db": float(bounds[0]),
            "hr3_p1_upper_db": float(bounds[1]),
            "hr3_p1_flo_ghz": float(flo[worst] / 1e9),
            "hr3_median_db": float(median[worst]),
            "hr3_median_min_db": float(np.min(median)),
            "hr3_stage1_p1_db": float(np.min(np.percentile(stage1, percent, axis=0))),
            "gain_p1_db": float(np.min(np.percentile(gain, percent, axis=0))),
            "gain_median_db": float(np.min(np.median(gain, axis=0)))}, low, median


# Noise. ngspice has no periodic noise analysis, so the nf bench (quosix/nf.py) takes .noise
# with the LO static and folds the noise at the LO harmonics k with (b_k / b_1)^2 of the
# effective LO; its parts, each referred to the source, add here as noise factors.

def noise_factor(parts):
    """Noise factor of the receiver from its parts, each already a factor referred to the
    source (noise at fLO, and at the LO harmonics k folded in with (b_k / b_1)^2)."""
    total = float(sum(parts.values()))
    if not total >= 1:
        raise ModelError(f"noise factor {total} is below 1: the source's own part is missing")
    return total


def noise_figure_db(parts):
    """Noise figure estimate in dB (an estimate: .noise with a static LO, folded)."""
    return 10 * np.log10(noise_factor(parts))
