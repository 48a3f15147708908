"""Per-path deck of the model bench: what a moved switch edge does to each mixer path.

The drawn core runs with its bias block and six LO drivers, and every switch reaches its
BB1 input through a 0 V source of its own, so each mixer path's current is read alone. Two
tones, at fLO + fLO/8 and at 3 fLO + fLO/4, give every path's conversion at both harmonics
as one phasor over 8 whole LO periods, after 4 periods of settling. The deck runs as drawn,
with the lo2p pulse ending 5 ps later, and with it starting 5 ps later, and every switch's
turn-on and turn-off instant is read in the same run from its gate crossing the corner's
own switch threshold (channel at 0.25 V), as the LO driver bench times its switches.

A path on phase k conducts over its own interval [on[k], off[k]] and takes a share of the
gap before it, [off[k-1], on[k]]. To first order a moved instant moves the window of a path

    start[k] -> start[k] + share * d_off[k-1] + weight * d_on[k]    end[k] -> end[k] + gain * d_off[k]

and its conversion Y conj(c_n) with it. The fit finds the share (the fraction of a moved
turn-off that the next path loses), the turn-on weight (the fraction of a moved turn-on that
its own path loses) and the own gain (the fraction of its own moved turn-off that a path
gains) from all twelve paths of both moved runs at once, at fLO and at 3 fLO.
"""

import os
import re

import numpy as np
from scipy.optimize import least_squares

from quosix import bench, blocks, measure, model, netlist
from quosix.bench import BenchError
from quosix.measure import MeasureError
from quosix.model import PATH_MAP, PHASES as PHASE_COUNT

PHASES = ("g1p", "g2p", "g3p", "g1n", "g2n", "g3n")   # LO gate nets in time order
LO_SOURCES = ("vlo1p", "vlo2p", "vlo3p", "vlo1n", "vlo2n", "vlo3n")
LNA_NETS = {"l1p": (0, "p"), "l1n": (0, "n"), "l2p": (1, "p"), "l2n": (1, "n")}
BB1_PORTS = {f"b{stage}{side}": (stage, side) for stage in "abc" for side in "pn"}

FLO = 1.5e9
TONE = 4.472e-3            # -40 dBm available from 2 x 50 ohm, as in the receive bench
MOVED = 1                  # lo2p, in time order
# the moved pulses: one ends 5 ps later, the other starts 5 ps later with the same end
MOVES = {"off": (0.0, 5e-12), "on": (5e-12, 0.0)}
SETTLE_PERIODS = 4
MEASURE_PERIODS = 8
MAX_STEP = 2e-12
CHANNEL = 0.25
PRIOR_SHARE = 0.75         # places the nominal windows for the fit, which is not sensitive to it
PERTURBED = (0, MOVED)     # LNA 1's path on lo2p takes the narrowed switches
NARROW = 0.98              # about 2% more on-resistance, near one sigma of a switch's length draw


def offsets(flo, periods=None):
    """Offsets of the tones at fLO and 3 fLO, one and two periods in the measured LO periods.

    Every product of the tone at fLO with an LO harmonic lies one of these steps from a
    multiple of fLO, and every product of the tone at 3 fLO two of them, so each path's
    conversion at either harmonic has a bin of its own.
    """
    periods = periods or MEASURE_PERIODS
    return {1: flo / periods, 3: 2 * flo / periods}


def ammeter_core(text):
    """The cells with the drawn core's every switch reaching its BB1 port through a 0 V source.

    Returns the new text and a map from (gate net, LNA net) to the BB1 port. A switch is a
    MOS whose gate is an LO gate net, with one side on an LNA output and the other on a BB1
    port; the core must hold its switches flat, as the extraction does.
    """
    lines = netlist.logical_lines(text)
    try:
        start, end = netlist.subckt_body(lines, "quosix_core")
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    found = {}
    body = []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if (len(tokens) > 5 and tokens[0][0].lower() == "x" and tokens[5] in netlist.MOS
                and tokens[2] in PHASES):
            sides = {tokens[1], tokens[3]}
            lna = sides & set(LNA_NETS)
            port = sides & set(BB1_PORTS)
            if len(lna) == 1 and len(port) == 1:
                lna, port = lna.pop(), port.pop()
                key = (tokens[2], lna)
                if key in found:
                    raise BenchError(f"two switches on gate {key[0]} from {key[1]} in quosix_core")
                found[key] = port
                node = f"sw_{tokens[2]}_{lna}"
                index = 1 if tokens[1] == port else 3
                tokens[index] = node
                body.append(" ".join(tokens))
                body.append(f"vsw_{tokens[2]}_{lna} {node} {port} 0")
                continue
        body.append(line)
    if len(found) != 4 * PHASE_COUNT:
        raise BenchError(f"quosix_core has {len(found)} switches between the LNAs and BB1 as flat devices, "
                         f"expected {4 * PHASE_COUNT}: the per-path deck needs the extracted core")
    check_map(found)
    return "\n".join(lines[:start + 1] + body + lines[end:]), found


def check_map(found):
    """Each path's two switches must land on the two sides of the stage of the phase map."""
    for lna in (0, 1):
        for k, (stage, _) in enumerate(PATH_MAP[lna]):
            ports = {found[(PHASES[k], f"l{lna + 1}{side}")] for side in "pn"}
            if ports != {f"b{stage}p", f"b{stage}n"}:
                raise BenchError(f"LNA {lna + 1} on {PHASES[k]} reaches {sorted(ports)}, "
                                 f"not stage {stage} of the phase map")


def ammeter(gate, lna_net):
    return f"i(v.xcore.vsw_{gate}_{lna_net})"


def deck(header, cells, flo=FLO, moved=(0.0, 0.0), title="QUOSIX model: per-path conversion", periods=None):
    """The core with its ammeters, bias block and six LO drivers, both tones, and the lo2p
    pulse's start and end moved later by `moved` (start, end). The BB1 inputs are ideal
    grounds at the channel's common mode: the model adds the BB1 input impedance at the
    receiver's own offset, so the paths' currents are taken without it."""
    periods = periods or SETTLE_PERIODS + MEASURE_PERIODS
    tone = offsets(flo)
    with open(os.path.join(bench.ROOT, "benches", "lo_run.inc")) as handle:
        lo = [line for line in handle.read().split("\n") if line.startswith("vlo")]
    if [line.split()[0] for line in lo] != list(LO_SOURCES):
        raise BenchError(f"benches/lo_run.inc does not hold the sources {', '.join(LO_SOURCES)} in this order")
    lo[MOVED] = (f"vlo2p s2p 0 pulse(0 {{vdd}} {{{MOVED}*tlo/6+{moved[0]:.6e}}} 25p 25p "
                 f"{{tlo/6-25p+{moved[1] - moved[0]:.6e}}} {{tlo}})")
    lines = [title, f".include {header}", f".include {cells}", ".option klu",
             f".param flo={flo:.6e} tlo={{1/flo}} frf={flo + tone[1]:.6e} vhalf={TONE} "
             f"fblk={3 * flo + tone[3]:.6e} vblk={TONE}",
             "vdd vdd 0 {vdd}", "iref vdd iref 50u",
             "xbias vdd 0 iref ref025 ref06 ibcs ibfd iba ibb ibc ibs1 ibs2 ibs3 quosix_bias",
             # RF source as in the receiver's testbench: 2 x 50 ohm, both tones, DC blocked
             "vsp sp 0 dc 0 sin(0 {vhalf} {frf})", "vsn sn 0 dc 0 sin(0 {-vhalf} {frf})",
             "vbp sbp sp dc 0 sin(0 {vblk} {fblk})", "vbn sbn sn dc 0 sin(0 {-vblk} {fblk})",
             "rsp sbp sp1 50", "rsn sbn sn1 50", "csp sp1 rfp 1n", "csn sn1 rfn 1n"]
    for source, gate in zip(LO_SOURCES, PHASES):
        pin = "lo" + source[3:]
        # driver from 50 ohm, and the estimated stub to the core as in quosix_rx
        lines += [f"r{pin} s{source[3:]} {pin} 50", f"xdrv{source[3:]} vdd 0 {pin} {gate} quosix_lodrv",
                  f"xw{gate} {gate} 0 cparasitic c=30f"]
    lines += lo
    lines.append("xcore vdd 0 rfp rfn " + " ".join(PHASES) + " " + " ".join(BB1_PORTS)
                 + " ref025 ref06 ibcs ibfd quosix_core")
    lines += [f"vg{port} {port} 0 {CHANNEL}" for port in BB1_PORTS]
    # nominal switch at the channel's common mode, for the corner's threshold
    lines += ["xreference refd vdd refs 0 sg13_lv_nmos w=56u l=0.13u ng=8 mm_ok=0",
              f"vrefs refs 0 {CHANNEL}", f"vrefd refd 0 {CHANNEL + 0.005}"]
    signals = ["v(rfp)", "v(rfn)"] + [f"v({gate})" for gate in PHASES]
    signals += [ammeter(gate, net) for gate in PHASES for net in LNA_NETS]
    # a few steps past the last period, so that the window ends inside the data
    stop = periods / flo + 4 * MAX_STEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(signals),
              f"tran {MAX_STEP:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
              "wrdata paths.txt " + " ".join(signals),
              # PSP's vth does not move with the gate, so the last point gives it
              "let vth = @n.xreference.nsg13_lv_nmos[vth]",
              "echo \"vth = $&vth\" > paths_params.txt",
              ".endc", ".end"]
    return lines


def crossings(time, value, level, rising):
    """Instants at which value crosses level in the given direction, by linear interpolation."""
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_instants(time, voltage, level, source_start, period, name):
    """The rising and the falling crossing of level by the gate pulse that its LO source
    starts at source_start, the rise within one period of it."""
    rises = crossings(time, voltage, level, True)
    first = rises[(rises >= source_start) & (rises < source_start + period)]
    falls = crossings(time, voltage, level, False)
    if first.size != 1 or not np.any(falls > first[0]):
        raise BenchError(f"{name}: no single pulse above {level:.3f} V within a period of {source_start:g} s")
    return first[0], falls[falls > first[0]][0]


def read_run(folder, found, flo, window_start=None):
    """Switch instants (6,) on and off, in the window's first LO period, and conversions
    (n: (2, 6) complex) of every path from one run's paths.txt."""
    path = os.path.join(folder, "paths.txt")
    data = measure.read_wrdata(path)
    vth = measure.read_params(os.path.join(folder, "paths_params.txt"))["vth"]
    level = CHANNEL + vth
    period = 1 / flo
    start = SETTLE_PERIODS * period if window_start is None else window_start
    stop = start + MEASURE_PERIODS * period
    time = measure.column(data, "time", path)
    on = np.zeros(PHASE_COUNT)
    off = np.zeros(PHASE_COUNT)
    for k, gate in enumerate(PHASES):
        # the pulse that the LO source starts in the window's first period
        on[k], off[k] = pulse_instants(time, measure.column(data, f"v({gate})", path), level,
                                       start + k * period / PHASE_COUNT, period, f"{path}: {gate}")
    rf = {}
    tone = offsets(flo)
    rf_voltage = measure.column(data, "v(rfp)", path) - measure.column(data, "v(rfn)", path)
    conversion = {}
    for n in (1, 3):
        rf[n] = measure.tone(time, rf_voltage, n * flo + tone[n], start, stop)
        conversion[n] = np.zeros((2, PHASE_COUNT), dtype=complex)
    for lna in (0, 1):
        for k, (stage, _) in enumerate(PATH_MAP[lna]):
            currents = {}
            for side in "pn":
                net = f"l{lna + 1}{side}"
                port = found[(PHASES[k], net)]
                currents[port[-1]] = measure.column(data, ammeter(PHASES[k], net), path)
            differential = (currents["p"] - currents["n"]) / 2
            for n in (1, 3):
                conversion[n][lna, k] = measure.tone(time, differential, tone[n], start, stop) / rf[n]
    return on, off, conversion


def window_coefficient(n, start, end, period):
    """conj(c_n) of the unit window [start, end]: the conversion of a path per unit admittance."""
    return np.conj(model.coefficient(n, start, end, period))


def fit(drawn, moved, flo, n):
    """Share, turn-on weight and own gain at harmonic n from the run as drawn and the runs
    with one edge moved.

    Each run is (on, off, conversion). The path admittance Y follows from the drawn run's
    conversion and window; the moved runs' conversions are then fitted together. At 3 fLO
    a window's two ends pull along nearly one direction, so only runs that move the two
    edges apart can tell the own gain from the turn-on weight. Returns the figures and the
    fit's residual as a fraction of the moved paths' change.
    """
    period = 1 / flo
    on0, off0, conv0 = drawn[0], drawn[1], drawn[2][n]
    off0_prev = model.previous_off(off0, period)
    s0 = PRIOR_SHARE * off0_prev + (1 - PRIOR_SHARE) * on0
    admittance = conv0 / window_coefficient(n, s0, off0, period)
    change = np.concatenate([run[2][n] - conv0 for run in moved])

    def predicted(parameters):
        share, weight, own = parameters
        found = []
        for on1, off1, _ in moved:
            start = s0 + share * (model.previous_off(off1, period) - off0_prev) + weight * (on1 - on0)
            end = off0 + own * (off1 - off0)
            found.append(admittance * window_coefficient(n, start, end, period) - conv0)
        return np.concatenate(found)

    scale = np.linalg.norm(change)
    if not scale > 0:
        raise BenchError(f"the moved pulses change no path's conversion at harmonic {n}")

    def residual(parameters):
        difference = (predicted(parameters) - change).ravel() / scale
        return np.concatenate([difference.real, difference.imag])

    solution = least_squares(residual, [0.8, 0.3, 1.0], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not solution.success:
        raise BenchError(f"the per-path fit at harmonic {n} did not converge: {solution.message}")
    share, weight, own = solution.x
    left = np.linalg.norm(residual(solution.x))
    return {"share": float(share), "weight": float(weight), "gain": float(own), "residual": float(left)}


def narrowed(text, gate, lna, factor):
    """The cells with both switches of LNA `lna`'s path on `gate` made `factor` as wide."""
    lines = text.split("\n")
    changed = 0
    for index, line in enumerate(lines):
        tokens = line.split()
        if (len(tokens) > 5 and tokens[0][0].lower() == "x" and tokens[2] == gate
                and {f"l{lna + 1}p", f"l{lna + 1}n"} & {tokens[1], tokens[3]}):
            found = re.search(r"\bw=([0-9.eE+-]+)(u?)", line)
            if not found:
                raise BenchError(f"switch {tokens[0]} has no width")
            width = float(found[1]) * (1e-6 if found[2] else 1.0) * factor
            lines[index] = line[:found.start()] + f"w={width:.6e}" + line[found.end():]
            changed += 1
    if changed != 2:
        raise BenchError(f"{changed} switches of LNA {lna + 1} on {gate}, expected 2")
    return "\n".join(lines)


def at_frequency(admittances, flo):
    """Path admittances (2 harmonics, 2 LNAs, 6 phases) at fLO, from (fund, third), each
    (2, 6, F) at the core bench's frequencies."""
    index = np.flatnonzero(np.isclose(blocks.FREQUENCIES, flo, rtol=1e-6))
    if index.size != 1:
        raise BenchError(f"fLO = {flo:g} Hz is not one of the core bench's frequencies")
    return np.stack([harmonic[..., index[0]] for harmonic in admittances])


def static_paths(folder, header, cells, flo):
    """Path admittances (2 harmonics, 2 LNAs, 6 phases) at fLO from the core bench's deck."""
    os.makedirs(folder, exist_ok=True)
    bench.run_with_nodesets(folder, "core", blocks.core_netlist("QUOSIX model: static paths", header, cells, 1),
                             blocks.core_control(1, "core"))
    fund, third, _ = blocks.read_core(folder, 1, "core")
    return at_frequency((fund[0], third[0]), flo)


def run_deck(folder, label, text, header, found, flo, moved=(0.0, 0.0), window_start=None, periods=None):
    """Run the deck on the cells `text` in the sub-folder paths_LABEL, and read the run."""
    where = os.path.join(folder, f"paths_{label}")
    os.makedirs(where, exist_ok=True)
    cells_path = os.path.join(where, "cells_ammeters.spice")
    with open(cells_path, "w") as handle:
        handle.write(text)
    bench.run_ngspice(where, "paths", deck(header, cells_path, flo, moved, periods=periods))
    try:
        return read_run(where, found, flo, window_start)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def transfer(folder, header, text, found, flo, window_start, periods, drawn, nominal):
    """How a path's own error splits in the switching receiver: the switches of one path
    are made NARROW as wide, and the change of its own and of the next path's conversion is
    taken against the change of its admittance that the static core bench reads. nominal:
    the core bench's nominal admittances at fLO (2 harmonics, 2 LNAs, 6 phases)."""
    lna, k = PERTURBED
    narrow = narrowed(text, PHASES[k], lna, NARROW)
    run = run_deck(folder, "narrow", narrow, header, found, flo, window_start=window_start, periods=periods)
    static = static_paths(os.path.join(folder, "static_narrow"), header,
                          os.path.join(folder, "paths_narrow", "cells_ammeters.spice"), flo)
    figures = {}
    for h, n in enumerate((1, 3)):
        step = static[h, lna, k] / nominal[h, lna, k] - 1
        own = drawn[2][n][lna, k]
        if not abs(step) > 1e-4:
            raise BenchError(f"narrowing the path's switches moves its admittance by {abs(step):.2g} only")
        figures[n] = ((run[2][n][lna, k] - own) / (own * step),
                      (run[2][n][lna, (k + 1) % PHASE_COUNT] - drawn[2][n][lna, (k + 1) % PHASE_COUNT]) / (own * step))
    return figures


def measure_shares(folder, header, cells, flo=FLO, window_start=None, periods=None, nominal=None):
    """Run the deck as drawn and moved in sub-folders and fit both harmonics; then, with the
    core bench's nominal admittances at fLO given, the deck with one path's switches narrowed,
    for how a path's own error splits."""
    with open(cells) as handle:
        text, found = ammeter_core(handle.read())
    runs = {label: run_deck(folder, label, text, header, found, flo, moved, window_start, periods)
            for label, moved in (("drawn", (0.0, 0.0)),) + tuple(MOVES.items())}
    moved = [runs[label] for label in MOVES]
    first = fit(runs["drawn"], moved, flo, 1)
    third = fit(runs["drawn"], moved, flo, 3)
    moves = {f"{label}_{edge}": runs[label][e][MOVED] - runs["drawn"][e][MOVED]
             for label in MOVES for e, edge in enumerate(("on", "off"))}
    if nominal is not None:
        parts = transfer(folder, header, text, found, flo, window_start, periods, runs["drawn"], nominal)
        first["own"], first["next"] = parts[1]
        third["own"], third["next"] = parts[3]
    return {"fund": first, "third": third, "moves": moves, "runs": runs}
