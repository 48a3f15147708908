"""Tone measurement on ngspice output, and the figures of the receiver benches."""

import itertools
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# reading wrdata files

def read_columns(path, least_rows=2):
    """The header and the rows (a numpy array) of a file that ngspice `wrdata` wrote with
    wr_singlescale and wr_vecnames set. Fails on a short file, a row of another length, a
    word that is not a number, or a value that is not finite."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path}: empty or too short ({len(lines)} lines)")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {fields}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, data


def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    Returns a dict from column name to a numpy array. The first column is the scale.
    """
    names, data = read_columns(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {names}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name, path="data"):
    if name not in data:
        raise MeasureError(f"{path}: no column {name} (has {sorted(data)})")
    return data[name]


# single-bin DFT

def tone(time, value, freq, start, stop):
    """Complex amplitude A exp(j phi) of the tone A cos(2 pi f t + phi) in value(time).

    The window [start, stop] must hold a whole number of periods of freq. Samples may be
    unevenly spaced (ngspice time steps): the integral is taken by the trapezoid rule over
    the samples, with the window ends placed by linear interpolation.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("tone: time and value differ in length or are too short")
    if freq <= 0 or stop <= start:
        raise MeasureError("tone: needs freq > 0 and stop > start")
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"tone: the window holds {periods:.6f} periods, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"tone: window {start:g}..{stop:g} outside the data {time[0]:g}..{time[-1]:g}")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    phase = 2 * np.pi * freq * t
    duration = stop - start
    in_phase = 2 / duration * np.trapezoid(v * np.cos(phase), t)
    quadrature = 2 / duration * np.trapezoid(v * np.sin(phase), t)
    # A cos(wt + phi) = A cos(phi) cos(wt) - A sin(phi) sin(wt)
    return complex(in_phase, -quadrature)


# baseband tone in a run that is still settling

# time constants of the decays that the fit may take up (the BB1 pole is about 16 ns)
DECAYS = (5e-9, 7e-9, 10e-9, 13e-9, 16e-9, 20e-9, 25e-9, 32e-9, 40e-9)
HARMONICS = 5
FIT_POINTS = 1001


def period_mean(time, value, at, period):
    """Mean over [t - period, t], at each instant t of `at`, of the signal that joins the
    samples by straight lines (exact for that signal, whatever the steps)."""
    step = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum(step * (value[1:] + value[:-1]) / 2)))

    def integral(instants):
        index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
        offset = instants - time[index]
        slope = (value[index + 1] - value[index]) / step[index]
        return area[index] + value[index] * offset + slope * offset * offset / 2

    return (integral(at) - integral(at - period)) / period


def settled_tone(time, value, freq, start, stop, period):
    """Complex amplitude A exp(j phi) of the baseband tone A cos(2 pi f t + phi), from a
    window that starts while the baseband poles are still settling.

    The signal is first averaged over one LO period, which removes the LO and all its
    harmonics, and is then fitted over [start, stop] by least squares with a constant, the
    tone and its first HARMONICS harmonics, and two decays exp(-t/tau) with time constants
    from DECAYS (the pair that leaves the least residual). The decays take up the start-up
    transient of the tones, which a plain DFT would read as part of the tone. The window
    must hold a whole number of periods of freq, and the data must begin one LO period
    before it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("settled_tone: time and value differ in length or are too short")
    if freq <= 0 or stop <= start or period <= 0:
        raise MeasureError("settled_tone: needs freq > 0, period > 0 and stop > start")
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"settled_tone: the window holds {periods:.6f} periods, not a whole number")
    if start - period < time[0] or stop > time[-1]:
        raise MeasureError(f"settled_tone: window {start:g}..{stop:g} and one period before it lie outside "
                           f"the data {time[0]:g}..{time[-1]:g}")
    grid = np.linspace(start, stop, FIT_POINTS)
    averaged = period_mean(time, value, grid, period)
    phase = 2 * np.pi * freq * grid
    columns = [np.ones_like(grid)]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    best = None
    for first, second in itertools.combinations(DECAYS, 2):
        basis = np.array(columns + [np.exp(-(grid - start) / first), np.exp(-(grid - start) / second)]).T
        weights = np.linalg.lstsq(basis, averaged, rcond=None)[0]
        residual = float(np.sum((basis @ weights - averaged) ** 2))
        if best is None or residual < best[0]:
            best = (residual, weights)
    weights = best[1]
    # the period mean scales the tone by sinc(f T) and delays it by T/2
    response = np.sinc(freq * period) * np.exp(-1j * np.pi * freq * period)
    return complex(weights[1], -weights[2]) / response


def db(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise MeasureError(f"db: ratio {ratio} is not positive")
    return 20 * math.log10(ratio)


def worst(values, kind):
    """The worst of named figures: 'min' for a figure with a lower limit, 'max' for an upper one."""
    values = dict(values)
    if not values:
        raise MeasureError("worst: nothing to pick from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"worst: {name} is {value}")
    if kind == "min":
        name = min(values, key=lambda key: values[key])
    elif kind == "max":
        name = max(values, key=lambda key: values[key])
    else:
        raise MeasureError(f"worst: kind {kind!r} is neither min nor max")
    return name, values[name]


def phase_error(first, second, expected_deg):
    """Deviation in degrees of the phase of second relative to first from expected_deg, wrapped to +-180."""
    step = math.degrees(np.angle(second / first))
    return (step - expected_deg + 180) % 360 - 180


# receiver benches

# 40 ns of settling, the fit taking up what is left of it, and one period of the 10 MHz offset
WINDOW = (40e-9, 140e-9)
OFFSET = 10e6
OUTPUTS = ("out1", "out2", "out3")
STAGE1 = ("va", "vb", "vc")          # the first stages' outputs inside quosix_rx

# Phase of each output relative to out1, for an RF tone above fLO. BB1 B's phases come
# T/6 after BB1 A's, so VB leads VA by 60 degrees, and out2 and out3 lead out1 by 60
# and 120 degrees.
EXPECTED_PHASE = {"out2": 60.0, "out3": 120.0}
LO_PHASES = ("1p", "2p", "3p", "1n", "2n", "3n")     # sources vlo1p ... on nodes s1p ...


def read_params(path):
    """Read `name = value` lines that a deck or a command printed to a file; lines that
    start with # are notes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    params = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            if "=" not in line:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            name, value = line.split("=", 1)
            try:
                params[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
    return params


def differential(data, node, path):
    return column(data, "time", path), column(data, f"v({node}p)", path) - column(data, f"v({node}n)", path)


def rf_tone(data, freq, path):
    """The tone at the RF pins, by the single-bin DFT over the window."""
    return tone(*differential(data, "rf", path), freq, *WINDOW)


def baseband_tone(data, node, flo, path):
    """The tone at the offset on a baseband node pair, fitted over the window."""
    return settled_tone(*differential(data, node, path), OFFSET, *WINDOW, 1 / flo)


def receive_figures(folder, receiver="xrx.", lo_sources=True):
    """Figures of the receive bench; receiver is the path to the quosix_rx instance, and
    lo_sources says that the bench drives the LO drivers from six sources whose power is
    printed beside the supply's."""
    stage1 = tuple(receiver + name for name in STAGE1)
    params = read_params(os.path.join(folder, "receive_params.txt"))
    flo = params["flo"]
    vdd = params["vdd"]
    source = params["vsource"]
    files = {name: os.path.join(folder, f"receive_{name}.txt") for name in ("fund", "third")}
    fund = read_wrdata(files["fund"])
    third = read_wrdata(files["third"])

    rf_fund = rf_tone(fund, flo + OFFSET, files["fund"])
    out_fund = {name: baseband_tone(fund, name, flo, files["fund"]) for name in OUTPUTS + stage1}
    out_third = {name: baseband_tone(third, name, flo, files["third"]) for name in OUTPUTS + stage1}

    figures = {}
    gains = {name: db(abs(out_fund[name]) / abs(rf_fund)) for name in OUTPUTS}
    figures["gain_db"] = worst(gains, "min")[1]
    # both tones have the same available power, so HR3 is the ratio of the outputs
    hr3 = {name: db(abs(out_fund[name]) / abs(out_third[name])) for name in OUTPUTS}
    figures["hr3_db"] = worst(hr3, "min")[1]
    hr3_stage1 = {name: db(abs(out_fund[name]) / abs(out_third[name])) for name in stage1}
    figures["hr3_stage1_db"] = worst(hr3_stage1, "min")[1]
    errors = {name: abs(phase_error(out_fund["out1"], out_fund[name], expected))
              for name, expected in EXPECTED_PHASE.items()}
    figures["phase_err_deg"] = worst(errors, "max")[1]
    time = column(fund, "time", files["fund"])
    supply = column(fund, "i(vdd)", files["fund"])
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    span = time[inside][-1] - time[inside][0]
    current = -np.trapezoid(supply[inside], time[inside]) / span
    figures["power_mw"] = current * vdd * 1e3
    if lo_sources:
        # what the six LO sources deliver to the drivers' inputs through their 50 ohm, C V^2 f
        # of those inputs: a generator on the chip that drives them pays the same from vdd
        delivered = sum(-column(fund, f"v(s{phase})", files["fund"]) * column(fund, f"i(vlo{phase})", files["fund"])
                        for phase in LO_PHASES)
        figures["lo_power_mw"] = np.trapezoid(delivered[inside], time[inside]) / span * 1e3
    figures["source_v"] = source
    for name in OUTPUTS:
        figures[f"gain_{name}_db"] = gains[name]
        figures[f"hr3_{name}_db"] = hr3[name]
    return figures


def blocker_figures(folder):
    flo = read_params(os.path.join(folder, "blocker_params.txt"))["flo"]
    files = {name: os.path.join(folder, f"blocker_{name}.txt") for name in ("clean", "blocked")}
    clean = read_wrdata(files["clean"])
    blocked = read_wrdata(files["blocked"])
    drops = {}
    for name in OUTPUTS:
        before = abs(baseband_tone(clean, name, flo, files["clean"]))
        after = abs(baseband_tone(blocked, name, flo, files["blocked"]))
        drops[name] = db(before) - db(after)
    return {"desense_db": worst(drops, "max")[1]}


def s11_figures(folder):
    params = read_params(os.path.join(folder, "s11_params.txt"))
    path = os.path.join(folder, "s11_wave.txt")
    data = read_wrdata(path)
    freq = params["ftone"]
    window = (params["tstart"], params["tstop"])
    time = column(data, "time", path)
    voltage = tone(time, column(data, "v(rfp)", path) - column(data, "v(rfn)", path), freq, *window)
    # the source current enters rfp through the 50 ohm resistor
    current = tone(time, column(data, "i(vsense)", path), freq, *window)
    impedance = voltage / current
    reflection = (impedance - 100) / (impedance + 100)
    return {"s11_db": db(abs(reflection)), "zin_real_ohm": impedance.real, "zin_imag_ohm": impedance.imag}


# The plan's phase map: with each LO phase held high in turn, the sign of the current that
# reaches each first stage, relative to BB1 A with lo1p high.
PHASE_MAP = {
    "vlo1p": (1, 0, -1), "vlo2p": (1, 1, 0), "vlo3p": (0, 1, 1),
    "vlo1n": (-1, 0, 1), "vlo2n": (-1, -1, 0), "vlo3n": (0, -1, -1),
}


def read_phases(path):
    """{phase: (A, B, C)} of complex BB1 input voltages from the phases bench."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] == "high":
                continue
            if len(fields) != 7 or fields[0] not in PHASE_MAP:
                raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                parts = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if fields[0] in found:
                raise MeasureError(f"{path}:{number}: {fields[0]} twice")
            found[fields[0]] = tuple(complex(parts[index], parts[index + 1]) for index in (0, 2, 4))
    missing = sorted(set(PHASE_MAP) - set(found))
    if missing:
        raise MeasureError(f"{path}: no run for {', '.join(missing)}")
    return found


def phase_map_figures(folder):
    found = read_phases(os.path.join(folder, "phases.txt"))
    unit = found["vlo1p"][0]
    if not abs(unit) > 0:
        raise MeasureError("phases: no signal reaches BB1 A with lo1p high")
    error = max(abs(value / unit - expected) for phase, expected_row in PHASE_MAP.items()
                for value, expected in zip(found[phase], expected_row))
    return {"phase_map_error": error, "path_mv": abs(unit) * 1e3}


def receive_generator_figures(folder):
    """The receive bench of the LO generator variant, whose quosix_rx sits in quosix_rxg."""
    return receive_figures(folder, receiver="xrx.xrx.", lo_sources=False)


FIGURES = {"receive": receive_figures, "receive_g": receive_generator_figures, "blocker": blocker_figures, "s11": s11_figures, "phases": phase_map_figures}


def main(argv):
    if len(argv) != 2 or argv[0] not in FIGURES:
        print(f"usage: python3 -m quosix.measure {{{','.join(FIGURES)}}} FOLDER", file=sys.stderr)
        return 2
    try:
        figures = FIGURES[argv[0]](argv[1])
    except (MeasureError, KeyError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
