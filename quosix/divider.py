"""Figures of the LO generator's divider benches, from the waveforms that the decks write.

`divider FOLDER` counts the LO pulses of benches/divider.sp against the expected order
lo1p lo2p lo3p lo1n lo2n lo3n, one pulse per clock edge, and times each select line
against the clock edge that opens its slicer. `recovery FOLDER` reads benches/recovery.sp:
how many clock periods each start state of the ring takes to reach the one-hot cycle, and
the longest time that both phases of one mixer quad conduct together.
"""

import os
import sys

import numpy as np

from quosix.measure import MeasureError, column, read_params, read_wrdata
from quosix.paths import crossings

PHASES = ("lo1p", "lo2p", "lo3p", "lo1n", "lo2n", "lo3n")
# the select line of each phase; even phases pass a ck-high pulse, odd ones a ck-low pulse
SELECTS = ("m0", "s0", "m1", "s1", "m2", "s2")
QUADS = (("lo1p", "lo1n"), ("lo2p", "lo2n"), ("lo3p", "lo3n"))
ONE_HOT = ((1, 0, 0), (0, 1, 0), (0, 0, 1))


def intervals(time, value, level):
    """(start, end) of every stretch above level; a stretch open at either end of the run is
    cut at the run's ends."""
    starts = list(crossings(time, value, level, True))
    ends = list(crossings(time, value, level, False))
    if value[0] > level:
        starts.insert(0, time[0])
    if value[-1] > level:
        ends.append(time[-1])
    if len(starts) != len(ends):
        raise MeasureError("unpaired crossings")
    return list(zip(starts, ends))


def longest_overlap(first, second):
    """Longest time that two lists of intervals overlap, 0 if never."""
    longest = 0.0
    for start_a, end_a in first:
        for start_b, end_b in second:
            longest = max(longest, min(end_a, end_b) - max(start_a, start_b))
    return longest


def count_pulse_errors(pulses, rising_edges, falling_edges, start, stop):
    """Missing, extra and out-of-order pulses, and the number of clock edges judged.

    pulses maps each phase of PHASES to its (start, end) intervals. Every clock edge in
    [start, stop] must open exactly one pulse, of the phase after the one that the
    previous edge opened, and that pulse must end on the next edge. Even phases start on
    rising edges and odd ones on falling edges. The delay from an edge to the pulse is
    taken as the median over all pulses, so a slow chain is not an error.
    """
    period = np.median(np.diff(rising_edges))
    edges = sorted([(t, 0) for t in rising_edges] + [(t, 1) for t in falling_edges])
    edge_times = np.array([t for t, _ in edges])
    edge_kinds = np.array([kind for _, kind in edges])

    def last_edge(instant, kind):
        earlier = edge_times[(edge_times <= instant) & (edge_kinds == kind)]
        return earlier[-1] if len(earlier) else None

    delays = []
    for phase, name in enumerate(PHASES):
        for pulse_start, _ in pulses[name]:
            edge = last_edge(pulse_start, phase % 2)
            if edge is not None:
                delays.append(pulse_start - edge)
    if not delays:
        raise MeasureError("no LO pulse follows a clock edge")
    delay = float(np.median(delays))
    end_delays = []
    for phase, name in enumerate(PHASES):
        for _, pulse_end in pulses[name]:
            edge = last_edge(pulse_end, 1 - phase % 2)
            if edge is not None:
                end_delays.append(pulse_end - edge)
    end_delay = float(np.median(end_delays))

    judged = np.where((edge_times >= start) & (edge_times <= stop))[0]
    if len(judged) < 6:
        raise MeasureError(f"only {len(judged)} clock edges in the window")
    found = {int(k): [] for k in judged}
    errors = 0
    for phase, name in enumerate(PHASES):
        for pulse_start, pulse_end in pulses[name]:
            opening = pulse_start - delay
            if opening < start - period / 4 or opening > stop + period / 4:
                continue
            nearest = int(np.argmin(np.abs(edge_times - opening)))
            if abs(edge_times[nearest] - opening) > period / 4 or edge_kinds[nearest] != phase % 2:
                errors += 1
                continue
            if nearest not in found:
                continue
            closing = nearest + 1
            if closing >= len(edge_times) or abs(pulse_end - end_delay - edge_times[closing]) > period / 4:
                errors += 1
                continue
            found[nearest].append(phase)

    # the phase that the first judged edge should open, chosen to fit best
    first = int(judged[0])
    best = None
    for offset in range(edge_kinds[first], 6, 2):
        misses = 0
        for k in judged:
            expected = (offset + int(k) - first) % 6
            opened = found[int(k)]
            misses += (expected not in opened) + sum(1 for p in opened if p != expected)
            misses += max(0, opened.count(expected) - 1)
        best = misses if best is None else min(best, misses)
    return errors + best, len(judged)


def select_setup(time, select, rising_edges, falling_edges, phase, pulses, vdd, period):
    """Worst time from a select line's settling (its first pass through 90% of vdd after it
    rises through half of vdd) to the clock edge that opens each of its phase's pulses;
    negative when the select settles after that edge. The select sources the slicer's pulse
    and droops during it, so only the first pass after each rise counts."""
    edges = np.array(rising_edges if phase % 2 == 0 else falling_edges)
    rises = crossings(time, select, vdd / 2, True)
    settled = crossings(time, select, 0.9 * vdd, True)
    worst = None
    for pulse_start, _ in pulses:
        earlier = edges[edges < pulse_start]
        if not len(earlier):
            continue
        edge = earlier[-1]
        before = rises[rises < edge + period / 2]
        if not len(before):
            continue
        after = settled[settled >= before[-1]]
        if not len(after):
            raise MeasureError("a select line rises but never settles")
        setup = edge - after[0]
        worst = setup if worst is None else min(worst, setup)
    return worst


def divider_figures(folder):
    path = os.path.join(folder, "divider.txt")
    data = read_wrdata(path)
    params = read_params(os.path.join(folder, "divider_params.txt"))
    for name in ("fck", "vdd", "settle"):
        if name not in params:
            raise MeasureError(f"{folder}/divider_params.txt: no {name}")
    vdd, period, settle = params["vdd"], 1 / params["fck"], params["settle"]
    time = column(data, "time", path)
    clock = column(data, "v(xlogen.ck)", path)
    rising = crossings(time, clock, vdd / 2, True)
    falling = crossings(time, clock, vdd / 2, False)
    if len(rising) < 4:
        raise MeasureError(f"{path}: the clock has {len(rising)} rising edges")
    pulses = {name: intervals(time, column(data, f"v(x{name}.gate)", path), vdd / 2) for name in PHASES}
    # the last period is left out, so every judged pulse has its end in the run
    stop = time[-1] - 1.5 * period
    errors, edges = count_pulse_errors(pulses, rising, falling, settle, stop)

    setups = []
    for phase, (name, select) in enumerate(zip(PHASES, SELECTS)):
        window = [p for p in pulses[name] if p[0] > settle]
        setup = select_setup(time, column(data, f"v(xlogen.{select})", path), rising, falling, phase, window,
                             vdd, period)
        if setup is None:
            raise MeasureError(f"{path}: select {select} never opens a pulse of {name}")
        setups.append(setup)
    return {"pulse_errors": errors, "lo_periods": edges // 6, "select_setup_ps": min(setups) * 1e12}


def regular(edges, period):
    """The edges from the first one after which every interval is within a quarter period
    of the clock period; the clock buffer takes a few periods to follow the pins."""
    steps = np.abs(np.diff(edges) - period) < period / 4
    for start in range(len(edges)):
        if np.all(steps[start:]):
            return edges[start:]
    return edges[:0]


def state_periods(states):
    """Index of the first sample from which every state is one-hot and each follows the
    last in the ring's order (100, 010, 001); None if the run never settles there with
    three samples to spare."""
    count = len(states)
    for start in range(count - 2):
        tail = states[start:]
        if all(tuple(s) in ONE_HOT for s in tail) and all(
                tuple(b) == tuple(np.roll(a, 1)) for a, b in zip(tail[:-1], tail[1:])):
            return start
    return None


def recovery_figures(folder):
    params = read_params(os.path.join(folder, "recovery_params.txt"))
    for name in ("fck", "vdd", "threshold", "copies", "release"):
        if name not in params:
            raise MeasureError(f"{folder}/recovery_params.txt: no {name}")
    vdd, threshold, copies = params["vdd"], params["threshold"], int(params["copies"])
    worst_periods = 0
    overlap = 0.0
    lines = []
    missing = []
    for copy in range(copies):
        path = os.path.join(folder, f"recovery_{copy}.txt")
        data = read_wrdata(path)
        time = column(data, "time", path)
        clock = column(data, f"v(xg{copy}.ck)", path)
        # slaves take the masters' state while ck is high, so the state is read as ck falls
        # the ring is held in its start state until the release, so periods count from there
        samples = regular(crossings(time, clock, vdd / 2, False), 1 / params["fck"])
        samples = samples[samples > params["release"]]
        if len(samples) < 6:
            raise MeasureError(f"{path}: the clock has {len(samples)} regular falling edges")
        # The state at the release is the one held; the first falling edge after it may
        # already show the ring one step on, so a start that is read twice counts one
        # period more than it took, never less.
        states = []
        for instant in np.concatenate([[params["release"]], samples]):
            index = min(np.searchsorted(time, instant), len(time) - 1)
            bits = []
            for ring in range(3):
                positive = column(data, f"v(xg{copy}.xdiv.s{ring}p)", path)[index]
                negative = column(data, f"v(xg{copy}.xdiv.s{ring}n)", path)[index]
                bits.append(int(positive > negative))
            states.append(bits)
        periods = state_periods(states)
        start_state = "".join(str(b) for b in states[0])
        if periods is None:
            lines.append(f"# copy {copy} from {start_state}: no one-hot cycle within {len(states)} periods")
            periods = len(states)
        else:
            lines.append(f"# copy {copy} from {start_state}: one-hot after {periods} periods")
        worst_periods = max(worst_periods, periods)
        gates = {name: intervals(time, column(data, f"v(xl{copy}{name}.gate)", path), threshold)
                 for name in PHASES}
        # an overlap read on switches that never turn on would pass for no reason
        few = [name for name in PHASES if len(gates[name]) < 2]
        if few:
            missing.append(f"copy {copy}: {', '.join(few)} above the switch threshold fewer than twice")
        for first, second in QUADS:
            overlap = max(overlap, longest_overlap(gates[first], gates[second]))
    figures = {"periods_worst": worst_periods}
    if not missing:
        figures["quad_overlap_ps"] = overlap * 1e12
    return figures, lines, missing


def main(argv):
    if len(argv) != 3 or argv[1] not in ("divider", "recovery"):
        print("usage: python3 -m quosix.divider divider|recovery FOLDER", file=sys.stderr)
        return 2
    try:
        if argv[1] == "divider":
            figures, notes, missing = divider_figures(argv[2]), [], []
        else:
            figures, notes, missing = recovery_figures(argv[2])
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in missing:
        print(f"divider: no quad_overlap_ps, {problem}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
