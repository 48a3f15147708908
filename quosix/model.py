"""Receiver model of QUOSIX: conversion gain and HR3 from the blocks' figures.

Time runs over one LO period T = 1/fLO. Phase k = 0..5 (lo1p lo2p lo3p lo1n lo2n lo3n) is
high from k T/6 to (k+1) T/6 at its 50% points. Each LNA feeds one mixer path on every
phase (PATH_MAP), and path (l, k) conducts from

    on[l, k]  = k T/6 + d_on[l, k]          off[l, k] = (k+1) T/6 + d_off[l, k]

where d_on and d_off are the switch instants that the lodrv bench measures from the LO
pulse's edges. A path takes all of its own conduction interval [on, off] and a share of the
gap before it, [off[l, k-1], on[l, k]]: the LNA charge that waits on the node in the gap goes
partly to the next path and is partly lost. A moved turn-off costs the next path the share
s of the move, and a moved turn-on costs its own path the weight w of the move, both measured
by the model bench's per-path deck at the corner:

    start[l, k] = s off0[l, k-1] + (1 - s) on0[l, k] + s d_off[l, k-1] + w d_on[l, k]
                                                            if on[l, k] >= off[l, k-1]
                = (on[l, k] + off[l, k-1]) / 2              otherwise
    end[l, k]   = off0[l, k] + g d_off[l, k]                if on[l, k+1] >= off[l, k]
                = start[l, k+1]                             otherwise

where on0 and off0 are the nominal instants and d_on, d_off a sample's moves from them. The
nominal window takes the share s of the gap, where two paths overlap the boundary sits in
the middle of the overlap, and the own gain g is the fraction of its own moved turn-off
that a path gains. With w = 1 - s and g = 1 the start is s off[l, k-1] + (1 - s) on[l, k]
whatever the nominal instants, and s = 1, w = 0 is the handover rule (the whole gap to the
next path). The window's Fourier coefficient at the n-th LO harmonic is

    c_n = (1/T) integral over [start, end] of exp(-j n w t) dt
        = (exp(-j n w start) - exp(-j n w end)) / (j 2 pi n)

A tone V cos((n w + dw) t) across the RF pins gives a path current Y(n fLO) V (Y: the
current into the BB1 stage per volt at the pins with the BB1 input held at AC ground, LNA
and switch division included), and the window moves it to the offset dw with the phasor
Y conj(c_n) V. Stage X adds its paths:

    I0_X(n) = sum over the paths (l, k) of X of Y[l, k](n fLO) conj(c_n[l, k])

The BB1 inputs are not ideal grounds at the offset: I_X makes z_in I_X there, which the
windows move back up to every LNA harmonic m fLO, where it drives each LNA's loop (its
output node against the conducting path, z_loop[m, l]) and comes down again through the
windows into every stage. With u[m, l, X] = sum over l's paths p of X of s_p c_m[p] (s_p the
path's sign in the phase map),

    B_XY = sum over m = 1, 3 and l of 2 Re(conj(u[m, l, X]) u[m, l, Y] / z_loop[m, l])
    I = (1 + z_in B)^-1 I0

(the real part because the offset voltage drives both sidebands, m fLO + dw and
m fLO - dw, and both come down again; dw is taken as small against fLO).
The same matrix acts on the currents of both tones, since it works at the offset whichever
tone made them. At fLO it lowers the gain along the signal's own pattern over the stages,
and at 3 fLO it acts on the pattern (1, -1, 1), which the summing stages cancel anyway,
so it shows in the first stage only. Higher harmonics are left out. BB1 turns current into
voltage, and the summing stages weigh two stages each:

    V_X(n) = Z_X I_X(n)
    out1 = w1a V_A - w1b V_C,  out2 = w2a V_A + w2b V_B,  out3 = w3a V_B + w3b V_C

Conversion gain is |out(1)| per volt at the pins, HR3 = |out(1)| / |out(3)| for equal
tones, and first-stage HR3 = |V_X(1)| / |V_X(3)|.

Mismatch: each population sample draws the switch instants of every phase from the
covariance that the driver copies show (the two paths of one phase share their driver),
a relative error of each LNA common to its six paths, one of each path, and relative
errors of each BB1 and SUM weight, as gain and phase parts from the blocks' sigmas with
the correlation that the copies show between the two parts. One standard normal draw
serves a device at every frequency. The nominal admittances come from a core with nominal
devices, not from the mean of the copies, which would keep their sampling error.

A path's own error is read by the static core bench, where one phase is held high and the
node's current divides against that path alone. In the switching receiver a path with more
on-resistance leaves more charge on its LNA node at its turn-off, and the next path on that
node takes it. The per-path deck reads how the error splits, as the fraction that the path
keeps (own) and the fraction that the next path takes (next), both complex and against the
static error:

    I0_X(n) = sum over the paths p of X of Y_p conj(c_n[p]) (1 + own e_p)
              + sum over the paths p whose next path is in X of next Y_p conj(c_n[p]) e_p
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
# share and turn-on weight at fLO and 3 fLO of the handover rule: the whole gap to the next path
HANDOVER = ((1.0, 1.0), (0.0, 0.0))
# a path's own error as the static core bench sees it: all of it kept, none passed on
STATIC = (1.0, 0.0)
# the model's error sources, each of which the error budget takes alone
SOURCES = ("turn_off", "turn_on", "paths", "lna", "bb1", "sum")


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


def previous_off(off, period):
    """Each phase's previous turn-off (..., 2, 6), the last phase's one period back for the
    first phase."""
    earlier = np.roll(off, 1, axis=-1)
    earlier[..., 0] -= period
    return earlier


def windows(on, off, period, share=1.0, weight=0.0, gain=1.0, reference=None):
    """Start and end (..., 2, 6) of each path's window on its LNA node, for the share s of
    the gap that the next path takes, the turn-on weight w and the own gain g (the module's
    docstring). reference: the nominal (on, off), from which the instants are moved; by
    default the instants themselves."""
    reference_on, reference_off = (on, off) if reference is None else reference
    earlier_off = previous_off(off, period)
    earlier_reference = previous_off(reference_off, period)
    in_gap = (share * earlier_reference + (1 - share) * reference_on
              + share * (earlier_off - earlier_reference) + weight * (on - reference_on))
    start = np.where(on >= earlier_off, in_gap, (on + earlier_off) / 2)
    next_start = np.roll(start, -1, axis=-1)
    next_start[..., -1] += period
    next_on = np.roll(on, -1, axis=-1)
    next_on[..., -1] += period
    own_end = reference_off + gain * (off - reference_off)
    end = np.where(next_on >= off, own_end, next_start)
    if np.any(end <= start):
        raise ModelError("a window has no length: the switch instants are out of order")
    return start, end


def coefficient(n, start, end, period):
    """Fourier coefficient at the n-th LO harmonic of the unit window [start, end]."""
    omega = 2 * np.pi / period
    return (np.exp(-1j * n * omega * start) - np.exp(-1j * n * omega * end)) / (2j * np.pi * n)


def stage_currents(admittance, start, end, period, n, path_error=None, transfer=STATIC):
    """I_X(n) (..., 3): each stage's current at the offset per volt of a tone at n fLO.

    path_error: (..., 2, 6) each path's own relative error as the static core bench sees it;
    transfer: (own, next), the part of it that the path keeps and the part that the next
    path on the same LNA node takes (module docstring).
    """
    terms = admittance * np.conj(coefficient(n, start, end, period))
    if path_error is not None:
        moved = terms * path_error
        terms = terms + transfer[0] * moved + transfer[1] * np.roll(moved, 1, axis=-1)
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


def loading_matrix(start, end, period, m, loop):
    """B (..., 3, 3): what the stage voltages at the offset take from the stage currents
    through the LNA loops at the m-th LO harmonic, both sidebands (module docstring).
    loop: (2,) ohm."""
    signed = path_signs() * coefficient(m, start, end, period)                 # s_p c_p
    pattern = np.einsum("...lk,lkx->...lx", signed, stage_matrix())           # u[l, X]
    return 2 * np.real(np.einsum("...lx,...ly,l->...xy", np.conj(pattern), pattern, 1 / np.asarray(loop)))


def response(flo, d_on, d_off, y_fund, y_third, z, weights, share=HANDOVER[0], weight=HANDOVER[1],
             z_in=0j, loop=None, path_error=(None, None), transfer=(STATIC, STATIC), gain=(1.0, 1.0),
             nominal_instants=None):
    """Gain, HR3 and first-stage HR3 at one LO frequency.

    d_on, d_off, y_fund, y_third: (..., 2, 6); z: (..., 3); weights: (..., 3, 2); share,
    weight, gain: (2,) at fLO and 3 fLO; z_in: the BB1 input impedance at the offset; loop: (2
    harmonics, 2 LNAs) the LNA loop impedances at fLO and 3 fLO, or None for no loading;
    path_error, transfer: each path's own error and how it splits, at fLO and 3 fLO;
    nominal_instants: (d_on, d_off) from which the window rule moves, by default d_on, d_off.
    Returns dB arrays: gain (..., 3) and hr3 (..., 3) per output, hr3_stage1 (..., 3) per
    stage; and the complex third-harmonic residues per fundamental, of each output (residue)
    and stage (residue_stage1).
    """
    period = 1 / flo
    on, off = instants(d_on, d_off, period)
    reference = None if nominal_instants is None else instants(*nominal_instants, period)
    bounds = [windows(on, off, period, share[h], weight[h], gain[h], reference) for h in (0, 1)]
    stage = [stage_currents(y, *bounds[h], period, n, path_error[h], transfer[h])
             for h, (n, y) in enumerate(((1, y_fund), (3, y_third)))]
    if loop is not None and z_in != 0:
        feedback = sum(loading_matrix(*bounds[h], period, m, loop[h]) for h, m in enumerate((1, 3)))
        system = np.eye(3) + z_in * feedback
        stage = [np.linalg.solve(system, current[..., None])[..., 0] for current in stage]
    stage_fund, stage_third = (z * current for current in stage)
    out_fund = outputs(stage_fund, weights)
    out_third = outputs(stage_third, weights)
    return {"gain": db(abs(out_fund)),
            "hr3": db(abs(out_fund) / abs(out_third)),
            "hr3_stage1": db(abs(stage_fund) / abs(stage_third)),
            "residue": out_third / out_fund, "residue_stage1": stage_third / stage_fund}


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
    z_loop: (2 harmonics, 2 LNAs, F) impedance around each LNA's output loop at fLO and
        3 fLO (its node against the path in series), from the core bench's run with
        resistors added in series.
    share, weight, gain: (2,) the share of the gap that the next path takes, the turn-on
        weight and the own gain, at fLO and 3 fLO, from the per-path deck.
    copies: the block copies' own figures that the sigmas were fitted on, kept for the files.
    transfer: (2 harmonics, 2) the part of a path's own error (as the static core bench sees
        it) that the path keeps and the part that the next path takes, from the per-path deck.
    lna_rho, path_rho: (2 harmonics, F) correlation of the gain and phase parts of the LNA
        pair's and of the paths' errors; None draws the parts apart.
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
    share: tuple = HANDOVER[0]
    weight: tuple = HANDOVER[1]
    gain: tuple = (1.0, 1.0)
    copies: dict = None
    transfer: tuple = (STATIC, STATIC)
    lna_rho: np.ndarray = None
    path_rho: np.ndarray = None


def nominal_instants(blocks):
    """The blocks' mean switch instants (d_on, d_off), each (2, 6)."""
    return (np.asarray(blocks.d_on)[:, None] + np.zeros((2, PHASES)),
            np.asarray(blocks.d_off)[:, None] + np.zeros((2, PHASES)))


def measured_terms(blocks, f):
    """The window rule, the BB1 input loading and the path-error split that response takes
    from the blocks, at the f-th LO frequency."""
    return {"share": blocks.share, "weight": blocks.weight, "gain": blocks.gain, "transfer": blocks.transfer,
            "z_in": blocks.z_in, "loop": None if blocks.z_loop is None else blocks.z_loop[..., f],
            "nominal_instants": nominal_instants(blocks)}


def frequency_index(blocks, flo):
    """Index of fLO among the blocks' LO frequencies; fails if it is not one of them."""
    index = np.flatnonzero(np.isclose(blocks.flo, flo, rtol=1e-6))
    if index.size != 1:
        raise ModelError(f"fLO = {flo:g} Hz is not one of the model's frequencies")
    return int(index[0])


def relative_error(normal, sigma, rho=0.0):
    """1 + gain error, turned by the phase error: normal (..., 2) standard draws, sigma (2,),
    rho the correlation of the two parts."""
    phase = rho * normal[..., 0] + np.sqrt(1 - rho ** 2) * normal[..., 1]
    return (1 + normal[..., 0] * sigma[0]) * np.exp(1j * phase * sigma[1])


def correlation(rho, harmonic, f):
    return 0.0 if rho is None else float(rho[harmonic, f])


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


def population(blocks, samples=1000, seed=1, sources=SOURCES):
    """Gain and HR3 (samples, F, 3) of a drawn population at each of the blocks' frequencies.

    sources: the error sources drawn; the others stay at their means. Every source takes
    the same draws whichever others are on, so a budget's parts come from one population.
    """
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise ModelError(f"no error source {sorted(unknown)[0]!r}")
    drawn = draw(blocks, samples, seed)
    typical_on, typical_off = nominal_instants(blocks)
    d_on = drawn["d_on"] if "turn_on" in sources else np.broadcast_to(typical_on, drawn["d_on"].shape)
    d_off = drawn["d_off"] if "turn_off" in sources else np.broadcast_to(typical_off, drawn["d_off"].shape)
    kept = {name: drawn[name] * (source in sources)
            for name, source in (("lna", "lna"), ("path", "paths"), ("z", "bb1"), ("weights", "sum"))}
    z = blocks.z * relative_error(kept["z"], blocks.z_sigma)
    weights = blocks.weights * np.stack([relative_error(kept["weights"][..., i, :], blocks.weight_sigma[i])
                                         for i in (0, 1)], axis=-1)
    result = {"gain": [], "hr3": [], "hr3_stage1": []}
    for f, flo in enumerate(blocks.flo):
        admittance = []
        path_error = []
        for h, typical in enumerate((blocks.y_fund[..., f], blocks.y_third[..., f])):
            admittance.append(typical * relative_error(kept["lna"], blocks.lna_sigma[h, :, f],
                                                       correlation(blocks.lna_rho, h, f)))
            path_error.append(relative_error(kept["path"], blocks.path_sigma[h, :, f],
                                             correlation(blocks.path_rho, h, f)) - 1)
        figures = response(flo, d_on, d_off, admittance[0], admittance[1], z, weights,
                           path_error=path_error, **measured_terms(blocks, f))
        for name in result:
            result[name].append(figures[name])
    return {name: np.stack(values, axis=1) for name, values in result.items()}


def nominal(blocks, shift_on=0.0, shift_off=0.0, d_on=None, d_off=None):
    """Gain and HR3 (F, 3) of the nominal receiver, every block at its mean.

    shift_on, shift_off: (2, 6) moves of single switch instants, s; d_on, d_off: (2, 6)
    every switch instant given, in place of the blocks' means (a check that reads them in a
    transistor run).
    """
    z = np.full(3, blocks.z)
    weights = np.broadcast_to(blocks.weights, (3, 2))
    typical_on, typical_off = nominal_instants(blocks)
    d_on = (typical_on if d_on is None else d_on) + shift_on
    d_off = (typical_off if d_off is None else d_off) + shift_off
    result = {"gain": [], "hr3": [], "hr3_stage1": [], "residue": [], "residue_stage1": []}
    for f, flo in enumerate(blocks.flo):
        figures = response(flo, d_on, d_off, blocks.y_fund[..., f], blocks.y_third[..., f], z, weights,
                           **measured_terms(blocks, f))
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
