"""DSB noise figure estimate of the receiver at a 4 MHz offset, from .noise with the LO static.

ngspice has no periodic noise analysis, so this is an estimate and is printed as one. With
lo1p held high, LNA 1 feeds BB1 A. The bench senses the differential current into BB1 A
(a 0 V source and a 1-ohm CCVS in a copy of the netlist) and takes its noise at fLO and at
the harmonics 5, 7, 11 and 13 fLO, each offset by 4 MHz. The effective LO of a first-stage
path is one third on in each half period, with Fourier coefficients
b_k = (4 / (k pi)) sin(k pi / 3), so noise at k fLO folds in with weight (b_k / b_1)^2 = 1 / k^2
and the third harmonic has none. The baseband stages add their own output noise at 4 MHz,
referred to the input through b_1 and the transimpedance from BB1 A's input to out1. Only
the baseband stages' and the bias block's parts count there: with the LO static the switches
would pass the LNAs' own 4 MHz noise straight into BB1, which the running LO moves to fLO.
The source resistors are held at 290 K, the reference of a noise figure, at every corner.

    F = sum_k (b_k / b_1)^2 N(k fLO) / N_source(fLO) + N_bb / (b_1^2 / 2 * 3 |Z|^2 N_source(fLO))

The factor 3 is (0.866 / 0.5)^2: the signal reaches out1 through both VA and VC, the test
current through VA alone.
"""

import math
import os
import re
import sys

from quosix import bench, netlist
from quosix.model import ideal_coefficient as fourier
from quosix.model import noise_figure_db
from quosix.bench import BenchError
from quosix.netlist import NetlistError

HARMONICS = (1, 5, 7, 11, 13)
OFFSET = 4e6
T0_CELSIUS = 16.85
SOURCE_RESISTOR = re.compile(r"^rs[pn]\s", re.I)
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.I)


class NoiseError(Exception):
    pass


def sensed_netlist(text):
    """Sense the current from the mixers into BB1 A, and add a test current source there."""
    lines = netlist.logical_lines(text)
    bb1a = netlist.instances_of(lines, "quosix_rx", "quosix_bb1")[0]
    for side in ("p", "n"):
        net = f"ba{side}"
        lines = netlist.move_terminals(lines, "quosix_rx", net, netlist.only(bb1a), f"{net}_sense", [
            f"vsense_{side} {net} {net}_sense 0",
            f"hsense_{side} noise_{side} vss vsense_{side} 1",
        ])
    start, end = netlist.subckt_body(lines, "quosix_rx")
    lines.insert(end, "itest ban_sense bap_sense dc 0 ac 0")
    return lines, bb1a


def corner_temperature(header):
    """The circuit temperature in C that the corner's header sets."""
    with open(header) as handle:
        found = [match[1] for match in map(TEMPERATURE.match, handle) if match]
    if len(found) != 1:
        raise NoiseError(f"{header}: {len(found)} .temp lines")
    try:
        return float(found[0])
    except ValueError:
        raise NoiseError(f"{header}: unparsed .temp {found[0]!r}") from None


def source_at_t0(lines, temp):
    """The RF source resistors rsp and rsn of the top level moved to 290 K.

    A noise figure refers to a source at 290 K, but ngspice takes every resistor's noise at
    the circuit temperature. dtemp sets the offset: ngspice 45 does not take a resistor's own
    temp= into its .noise (temp=16.85 read 317 K at 85 C).
    """
    moved, depth, found = [], 0, 0
    for line in lines:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and SOURCE_RESISTOR.match(line):
            line = f"{line} dtemp={T0_CELSIUS - temp:.6g}"
            found += 1
        moved.append(line)
    if found != 2:
        raise NoiseError(f"{found} RF source resistors (rsp, rsn) at the top level, expected 2")
    return moved


def noise_deck(title, header, lines):
    """The deck of the noise runs without its control block: title, the corner's header, and
    the circuit with its RF source at 290 K."""
    return bench.deck_head(title, header) + source_at_t0(lines, corner_temperature(header))


def control(flo):
    # the noise runs find their own operating point, which needs more iterations than the default
    lines = [".control", "set num_threads=1", "option numdgt=12", "option itl1=1000",
             bench.LO1P_HIGH, "alter @vsp[acmag] = 1", "op"]
    # each noise run leaves its spectrum as the current plot, and estimate() checks its frequency
    for k in HARMONICS:
        freq = k * flo + OFFSET
        lines += [f"noise v(xrx.noise_p, xrx.noise_n) vsp lin 1 {freq:.6e} {freq:.6e} 1",
                  f"print all > nf_rf_{k}.txt"]
    lines += [f"noise v(out1p, out1n) vsp lin 1 {OFFSET:.6e} {OFFSET:.6e} 1",
              "print all > nf_bb.txt",
              "alter @i.xrx.itest[acmag] = 1",
              f"ac lin 1 {OFFSET:.6e} {OFFSET:.6e}",
              "let zre = real(v(out1p) - v(out1n))",
              "let zim = imag(v(out1p) - v(out1n))",
              "print zre zim > nf_z.txt", ".endc", ".end"]
    return lines


def read_print(path):
    """Read the `name = value` lines that ngspice `print` wrote for a one-point analysis.

    Returns (name, value) pairs in file order: PSP names two of its noise parts alike, so a
    name may repeat. A line that is not of this form fails.
    """
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    pairs = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = re.match(r"\s*(\S.*?)\s+=\s+(\S+)\s*$", line)
            if not match:
                raise NoiseError(f"{path}: unparsed line {line.strip()!r}")
            try:
                pairs.append((match[1], float(match[2])))
            except ValueError:
                raise NoiseError(f"{path}: unparsed value in {line.strip()!r}") from None
    if not pairs:
        raise NoiseError(f"{path}: empty")
    return pairs


def single(pairs, name, path="print"):
    found = [value for key, value in pairs if key == name]
    if len(found) != 1:
        raise NoiseError(f"{path}: {len(found)} values named {name}")
    return found[0]


def at_frequency(pairs, freq, path):
    found = single(pairs, "frequency", path)
    if abs(found - freq) > 1e-6 * freq:
        raise NoiseError(f"{path}: noise at {found:g} Hz, expected {freq:g} Hz")
    return pairs


def components(pairs):
    """Total output noise and its parts (V^2/Hz): every onoise entry that is not a sum of others."""
    names = {name for name, _ in pairs if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    leaves = {}
    for name, value in pairs:
        if name in names and name not in totals:
            leaves[name] = leaves.get(name, 0.0) + value ** 2
    return single(pairs, "onoise_spectrum") ** 2, leaves


GROUPS = [
    ("source", re.compile(r"^onoise_rs[pn](_|$)")),
    ("lna_return", re.compile(r"\.xlna\d\.xrdc")),
    ("lna_cg", re.compile(r"\.xlna\d\.xmcg")),
    ("lna_cs", re.compile(r"\.xlna\d\.xmcs")),
    ("lna_other", re.compile(r"\.xlna\d\.")),
    ("switches", re.compile(r"\.xmx_")),
]


BASEBAND = re.compile(r"\.x(bb1|sum)\w*\.|\.xbias\.")
LO_GATES = {"g1p", "g2p", "g3p", "g1n", "g2n", "g3n"}
RF_PINS = {"rfp", "rfn"}
FLAT_DEVICE = re.compile(r"\.xcore\.([^.]+)\.")


def flat_core(lines):
    """Each device of an extracted (flat) core by its instance name: (group, model).

    Extraction renumbers the devices, so they are told apart by their nets: the DC return
    is an rppd from an RF pin to vss, a common-gate device has a channel end on an RF pin,
    a common-source device has its gate on the LNA's csg or sinkg nets, a switch has its
    gate on an LO net. Returns None for a core drawn as schematic, whose names tell.
    """
    if not bench.core_is_flat(lines):
        return None
    start, end = netlist.subckt_body(lines, "quosix_core")
    devices = {}
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        nodes, model = netlist.element_nodes(tokens)
        nets = [tokens[index] for index in nodes]
        if model == "rppd":
            label = "lna_return" if RF_PINS & set(nets[:2]) and "vss" in nets[:2] else "lna_other"
        elif model in netlist.MOS:
            drain, gate, source = nets[:3]
            if gate in LO_GATES:
                label = "switches"
            elif model == "sg13_lv_nmos" and RF_PINS & {drain, source}:
                label = "lna_cg"
            elif re.search(r"_(csg|sinkg)[pn]$", gate):
                label = "lna_cs"
            else:
                label = "lna_other"
        else:
            label = "lna_other"
        devices[tokens[0].lower()] = (label, model)
    return devices


def group(name, flat=None):
    found = FLAT_DEVICE.search(name) if flat else None
    if found and found[1] in flat:
        return flat[found[1]][0]
    for label, pattern in GROUPS:
        if pattern.search(name):
            return label
    return "other"


def silent_resistors(leaves, flat=None):
    """rppd instances in the LNAs whose body makes no thermal noise at all."""
    totals = {}
    for name, value in leaves.items():
        if "body thermal" not in name:
            continue
        found = FLAT_DEVICE.search(name) if flat else None
        if ".xlna" in name or found and flat.get(found[1], ("", ""))[1] == "rppd":
            totals[name] = value
    if not totals:
        raise NoiseError("no rppd body thermal noise found in the LNAs")
    return sorted(name for name, value in totals.items() if not value > 0)


def source_part(leaves, flat=None):
    return sum(value for name, value in leaves.items() if group(name, flat) == "source")


def estimate(folder, flo, flat=None):
    folded = 0.0
    shares = {}
    source_fund = None
    for k in HARMONICS:
        path = os.path.join(folder, f"nf_rf_{k}.txt")
        total, leaves = components(at_frequency(read_print(path), k * flo + OFFSET, path))
        if k == 1:
            silent = silent_resistors(leaves, flat)
            if silent:
                raise NoiseError(f"rppd with no thermal noise: {', '.join(silent[:4])}")
            source_fund = source_part(leaves, flat)
            if not source_fund > 0:
                raise NoiseError("the source resistors make no noise at fLO")
        weight = (fourier(k) / fourier(1)) ** 2
        folded += weight * total
        for name, value in leaves.items():
            label = group(name, flat)
            shares[label] = shares.get(label, 0.0) + weight * value
    # With the LO static the switches pass the LNAs' own 4 MHz noise straight into BB1, which
    # the running LO, having no DC term, would move up to fLO. Only the baseband stages'
    # and the bias block's parts are taken from this run.
    path = os.path.join(folder, "nf_bb.txt")
    _, baseband_leaves = components(at_frequency(read_print(path), OFFSET, path))
    baseband_total = sum(value for name, value in baseband_leaves.items() if BASEBAND.search(name))
    if not baseband_total > 0:
        raise NoiseError("the baseband stages make no noise at 4 MHz")
    z = read_print(os.path.join(folder, "nf_z.txt"))
    # the test current is +1 A into bap and -1 A into ban: 2 A differential
    impedance = math.hypot(single(z, "zre"), single(z, "zim")) / 2
    if not impedance > 0:
        raise NoiseError("no transimpedance from BB1 A to out1")
    signal_out = fourier(1) ** 2 / 2 * 3 * impedance ** 2 * source_fund
    factor_front = folded / source_fund
    factor_baseband = baseband_total / signal_out
    figures = {"nf_est_db": noise_figure_db({"front": factor_front, "baseband": factor_baseband}),
               "nf_front_factor": factor_front, "nf_baseband_factor": factor_baseband,
               "nf_transimpedance_ohm": impedance}
    for label, value in sorted(shares.items()):
        figures[f"nf_{label}_factor"] = value / source_fund
    return figures


def main():
    flo = float(os.environ.get("SIGNOFF_FLO", "1e9"))
    try:
        folder, header, cells = bench.signoff_paths()
        lines, _ = sensed_netlist(bench.receiver_text(cells))
        deck = noise_deck("QUOSIX noise estimate, static LO", header, lines + bench.static_fixture())
        # each noise run finds its operating point again: started from the first one's node
        # voltages it takes a few iterations
        bench.run_with_nodesets(folder, "nf", deck, control(flo), [bench.LO1P_HIGH])
        figures = estimate(folder, flo, flat_core(lines))
    except (NoiseError, NetlistError, BenchError, OSError) as error:
        print(f"nf error: {error}", file=sys.stderr)
        return 1
    print("# estimate: .noise with a static LO, folded with the effective LO's Fourier coefficients")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
