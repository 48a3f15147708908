"""Loop gain of every feedback loop of the receiver, by Tian's method, in two static LO states.

The bench copies the netlist, opens each loop at a named net by moving the controlled
terminals onto a new net, and places a series voltage probe and a shunt current probe
between the two sides. Each probe is idle (0 V, 0 A) except in its own two AC runs, so one
ngspice session measures every loop in one LO state. The probes live only in the copy.
"""

import math
import os
import sys

import numpy as np

from quosix import bench, measure, netlist
from quosix.bench import BenchError
from quosix.netlist import NetlistError, element_nodes, gates_only, all_but, instances_of, logical_lines, subckt_body

SWEEP = "ac dec 20 1e3 1e11"


class StabilityError(Exception):
    pass


def open_loop(lines, subckt, net, moves):
    """Open a loop at `net` inside `subckt`: the controlled side goes to `<net>_tian`, and
    a series voltage probe (+ on the controlled side) and a shunt current probe are placed."""
    probes = [f"vtian_{net} {net}_tian {net} dc 0 ac 0", f"itian_{net} 0 {net}_tian dc 0 ac 0"]
    return netlist.move_terminals(lines, subckt, net, moves, f"{net}_tian", probes)


# loops

LNA_LOOPS = [("pm_lna_cm", ["cmc"], "se"), ("gm_lna_dm", ["cgp", "cgn"], "dm"), ("gm_lna_cm", ["cgp", "cgn"], "cm")]


def loops(lines):
    """Each loop: (figure, subcircuit to open, nets, probe mode, instance paths)."""
    core = instances_of(lines, "quosix_rx", "quosix_core")[0]
    bb1s = [f"xrx.{name}" for name in instances_of(lines, "quosix_rx", "quosix_bb1")]
    sums = [f"xrx.{name}" for name in instances_of(lines, "quosix_rx", "quosix_sum")]
    ota_in_bb1 = instances_of(lines, "quosix_bb1", "quosix_ota")[0]
    ota_in_sum = instances_of(lines, "quosix_sum", "quosix_ota")[0]
    bb1_out = ota_ports(lines, "quosix_bb1", ota_in_bb1)
    sum_out = ota_ports(lines, "quosix_sum", ota_in_sum)
    return [
        ("pm_bb1_dm", "quosix_bb1", bb1_out, "dm", bb1s),
        ("pm_bb1_cm", "quosix_ota", ["cmc"], "se", [f"{path}.{ota_in_bb1}" for path in bb1s]),
        ("pm_sum_dm", "quosix_sum", sum_out, "dm", sums),
        ("pm_sum_cm", "quosix_ota", ["cmc"], "se", [f"{path}.{ota_in_sum}" for path in sums]),
    ] + lna_loops(lines, f"xrx.{core}")


def lna_loops(lines, core_path):
    """The LNA loops, inside each quosix_lna of a schematic core, or on the flat nets of the
    extracted core, where the net cmc of LNA instance xlna1 is named xlna1_cmc."""
    if bench.core_is_flat(lines):
        flat = instances_of(bench.schematic_lines("quosix_core"), "quosix_core", "quosix_lna")
        return [(figure, "quosix_core", [f"{lna}_{net}" for net in nets], mode, [core_path])
                for lna in flat for figure, nets, mode in LNA_LOOPS]
    lnas = instances_of(lines, "quosix_core", "quosix_lna")
    return [(figure, "quosix_lna", nets, mode, [f"{core_path}.{lna}" for lna in lnas])
            for figure, nets, mode in LNA_LOOPS]


def ota_ports(lines, parent, instance):
    """The nets on the OTA's outp and outn pins inside a parent."""
    start, end = subckt_body(lines, parent)
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0] == instance:
            nodes, _ = element_nodes(tokens)
            ota_start, _ = subckt_body(lines, "quosix_ota")
            ota_ports_list = lines[ota_start].split()[2:]
            named = dict(zip(ota_ports_list, (tokens[index] for index in nodes)))
            return [named["outp"], named["outn"]]
    raise StabilityError(f"no {instance} in {parent}")


def probed_netlist(text):
    lines = logical_lines(text)
    broken = set()
    for _, subckt, nets, _, _ in loops(lines):
        for net in nets:
            if (subckt, net) in broken:
                continue
            moves = gates_only if subckt in ("quosix_ota", "quosix_lna", "quosix_core") else all_but("quosix_ota")
            lines = open_loop(lines, subckt, net, moves)
            broken.add((subckt, net))
    return lines


# deck

def control(entries, state_high):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    if state_high:
        lines.append(bench.LO1P_HIGH)
    lines.append("op")
    run = 1
    for key, instance_path, nets, mode in entries:
        signs = [1, -1] if mode == "dm" else [1, 1]
        for kind in ("v", "i"):
            for net, sign in zip(nets, signs):
                lines.append(f"alter @{kind}.{instance_path}.{kind}tian_{net}[acmag] = {sign}")
            lines.append(SWEEP)
            lines.append(f"let ac{run}_y = ({' + '.join(f'{sign}*{instance_path}.{net}_tian' for net, sign in zip(nets, signs))})/{len(nets)}")
            lines.append(f"let ac{run}_i = ({' + '.join(f'{sign}*v.{instance_path}.vtian_{net}#branch' for net, sign in zip(nets, signs))})/{len(nets)}")
            lines.append(f"let yre = real(ac{run}_y)")
            lines.append(f"let yim = imag(ac{run}_y)")
            lines.append(f"let ire = real(ac{run}_i)")
            lines.append(f"let iim = imag(ac{run}_i)")
            lines.append(f"wrdata stability_{key}_{kind}.txt yre yim ire iim")
            for net in nets:
                lines.append(f"alter @{kind}.{instance_path}.{kind}tian_{net}[acmag] = 0")
            run += 1
    lines += [".endc", ".end"]
    return lines


def read_run(path):
    try:
        data = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise StabilityError(str(error)) from None
    if list(data) != ["frequency", "yre", "yim", "ire", "iim"] or len(data["frequency"]) < 9:
        raise StabilityError(f"{path}: missing or garbled")
    return data["frequency"], data["yre"] + 1j * data["yim"], data["ire"] + 1j * data["iim"]


def loop_gain(folder, key):
    freq, vv, iv = read_run(os.path.join(folder, f"stability_{key}_v.txt"))
    _, vi, ii = read_run(os.path.join(folder, f"stability_{key}_i.txt"))
    return freq, -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))


def phase_margin(gain):
    """Worst phase margin over all unity crossings; 180 where the loop gain never reaches 1."""
    magnitude = np.abs(gain)
    margins = [180.0]
    for index in range(len(gain) - 1):
        if (magnitude[index] - 1) * (magnitude[index + 1] - 1) <= 0 and magnitude[index] != magnitude[index + 1]:
            share = (1 - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
            at = gain[index] + share * (gain[index + 1] - gain[index])
            margins.append(180 - abs(math.degrees(np.angle(at))))
    if magnitude[0] > 1 and np.real(gain[0]) < 0:
        margins.append(-180.0)
    return min(margins)


def gain_margin(gain):
    """Worst gain margin where the loop gain crosses the negative real axis.

    Where it never does within the sweep, the figure is -20 log of the largest loop gain
    with a negative real part, or of the largest loop gain at all: a lower bound.
    """
    margins = []
    for index in range(len(gain) - 1):
        first, second = gain[index], gain[index + 1]
        if np.imag(first) * np.imag(second) <= 0 and np.imag(first) != np.imag(second):
            share = np.imag(first) / (np.imag(first) - np.imag(second))
            at = first + share * (second - first)
            if np.real(at) < 0:
                margins.append(-20 * math.log10(abs(at)))
    if np.real(gain[0]) < 0 and abs(np.imag(gain[0])) < 1e-3 * abs(gain[0]):
        margins.append(-20 * math.log10(abs(gain[0])))
    if margins:
        return min(margins)
    left = np.abs(gain[np.real(gain) < 0])
    largest = left.max() if left.size else np.abs(gain).max()
    return -20 * math.log10(largest)


def run_state(folder, header, netlist, state_high):
    lines = probed_netlist(netlist)
    entries, keys, counts = [], [], {}
    for figure, subckt, nets, mode, paths in loops(lines):
        for path in paths:
            index = counts[figure] = counts.get(figure, -1) + 1
            key = f"{'high' if state_high else 'low'}_{figure}_{index}"
            entries.append((key, path, nets, mode))
            keys.append((figure, key))
    deck = bench.deck_head("QUOSIX stability, loop gains by Tian's method", header)
    deck += lines + bench.static_fixture()
    # each AC run finds its operating point again; started from the first one's node
    # voltages it takes a few iterations instead of gmin stepping (10 s a run at ff_cold)
    bench.run_with_nodesets(folder, f"stability_{'high' if state_high else 'low'}", deck,
                             control(entries, state_high), [bench.LO1P_HIGH] if state_high else [])
    return [(figure, key, loop_gain(folder, key)[1]) for figure, key in keys]


def figures(folder, header, cells):
    text = bench.receiver_text(cells)
    worst = {}
    details = []
    for state_high in (False, True):
        for figure, key, gain in run_state(folder, header, text, state_high):
            if figure.startswith("pm_"):
                value = phase_margin(gain)
            else:
                value = gain_margin(gain)
            details.append((key, value))
            group = "gm_lna" if figure.startswith("gm_lna") else figure
            worst[group] = min(worst.get(group, math.inf), value)
    result = {f"{name}_deg": worst[name] for name in worst if name.startswith("pm_")}
    result["gm_lna_db"] = worst["gm_lna"]
    return result, details


def main():
    try:
        result, details = figures(*bench.signoff_paths())
    except (StabilityError, NetlistError, BenchError, OSError, ValueError) as error:
        print(f"stability error: {error}", file=sys.stderr)
        return 1
    bench.print_figures(result, [f"{key}: {value:.2f}" for key, value in details])
    return 0


if __name__ == "__main__":
    sys.exit(main())
