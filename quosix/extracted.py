"""The drawn core's extracted netlist, reduced for the receiver's transients.

Magic writes every gate stripe of a multi-finger MOS as a device of its own, which gives the
core about ten times the schematic's device count and the receiver's transients several
times their run time. Here the stripes of one transistor (same model, length, gate, bulk
and channel nets) are merged back into one device with their widths, finger counts and
junction areas and perimeters summed, and dummies with every terminal on one net are
dropped. Capacitors, resistors and every other line are kept as Magic wrote them, so the
wiring capacitance is unchanged. Merged stripes share one mismatch draw, the pessimistic
side, unless the schematic writes them apart (below).

Each merged transistor then takes the name of the schematic device that has its model,
length, gate, bulk and channel nets (xlna1_xmcgp1 for xmcgp1 of xlna1), so that benches can
name it, and one that matches no schematic device keeps Magic's name. Where the schematic
writes a transistor as several equal instances in parallel, one for each drawn stripe group
(the LNAs' CG, CS and sink devices, the feed diode's halves), the merged device is written
as those instances, each with an equal share of the width, fingers and junction areas and
perimeters, so that each group draws its own mismatch as it does in the schematic.

    python3 -m quosix.extracted MAGIC_NETLIST OUT
"""

import os
import re
import sys

from quosix import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = ("quosix_core", "quosix_lna", "quosix_mixer")

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = {"w", "ng", "ad", "as", "pd", "ps"}


class ExtractedError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ExtractedError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def parse_mos(tokens):
    """(name, [d, g, s, b], model, {parameter: text}) of an X line of a kit MOS, else None."""
    plain = [token for token in tokens if "=" not in token]
    if len(plain) != 6 or not MOS.match(plain[5]):
        return None
    values = dict(token.split("=", 1) for token in tokens if "=" in token)
    return plain[0], plain[1:5], plain[5], values


def merge(text):
    """The netlist with the stripes of each transistor merged and whole-net dummies dropped."""
    lines = text.split("\n")
    groups, kept = {}, []
    for line in lines:
        tokens = line.split()
        found = parse_mos(tokens) if tokens and tokens[0][0] in "Xx" else None
        if not found:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = found
        if len({drain, gate, source, bulk}) == 1:
            continue
        if "w" not in values or "l" not in values:
            raise ExtractedError(f"{name} has no w or l: {line.strip()}")
        fixed = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED))
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, channel, fixed)
        if key not in groups:
            groups[key] = {"name": name, "ends": (drain, source), "w": 0.0, "ng": 0.0, "area": {}, "perimeter": {}}
            kept.append(key)
        group = groups[key]
        group["w"] += number(values["w"])
        group["ng"] += number(values.get("ng", "1"))
        # the drain and source areas follow their own node, whichever way a stripe is turned
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + number(values.get(area, "0"))
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + number(values.get(perimeter, "0"))
    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        model, gate, bulk, _, fixed = item
        group = groups[item]
        first, second = group["ends"]
        words = [group["name"], first, gate, second, bulk, model,
                 f"w={group['w']:.6g}", f"ng={round(group['ng'])}",
                 f"ad={group['area'].get(first, 0.0):.6g}", f"as={group['area'].get(second, 0.0):.6g}",
                 f"pd={group['perimeter'].get(first, 0.0):.6g}", f"ps={group['perimeter'].get(second, 0.0):.6g}"]
        words += [f"{key}={value}" for key, value in fixed]
        out.append(" ".join(words))
    if not groups:
        raise ExtractedError("no MOS device found")
    return "\n".join(out)


def mos_key(model, drain, gate, source, bulk, length):
    return model, gate, bulk, tuple(sorted((drain, source))), number(length)


def schematic_names(text, cell="quosix_core"):
    """{(model, gate, bulk, channel, length): [names]} of the schematic's transistors under
    cell. Devices in parallel share a key."""
    named = {}
    for path, model, nodes, parameters in netlist.leaf_devices(netlist.logical_lines(text), cell):
        if MOS.match(model):
            named.setdefault(mos_key(model, *nodes, parameters.get("l", "0")), []).append("_".join(path))
    return named


def split(tokens, names):
    """Lines for one merged transistor written as the schematic's equal parallel instances."""
    count = len(names)
    values = dict(token.split("=", 1) for token in tokens if "=" in token)
    fingers = round(number(values.get("ng", "1")))
    if fingers % count:
        raise ExtractedError(f"{tokens[0]}: {fingers} fingers do not split into the schematic's {count} "
                             f"instances {', '.join(names)}")
    plain = [token for token in tokens[1:] if "=" not in token]
    lines = []
    for name in names:
        words = [name] + plain
        for key, value in values.items():
            if key == "ng":
                value = str(fingers // count)
            elif key in SUMMED:
                value = f"{number(value) / count:.6g}"
            words.append(f"{key}={value}")
        lines.append(" ".join(words))
    return lines


def rename(text, names):
    """The merged netlist with each transistor under the name of the schematic device that
    matches it, or written as the schematic's parallel instances where there are several."""
    found = {}
    parsed = []
    for line in text.split("\n"):
        tokens = line.split()
        device = parse_mos(tokens) if tokens and tokens[0][0] in "Xx" else None
        key = None
        if device:
            name, (drain, gate, source, bulk), model, values = device
            key = mos_key(model, drain, gate, source, bulk, values.get("l", "0"))
            found[key] = found.get(key, 0) + 1
        parsed.append((line, key))
    out = []
    for line, key in parsed:
        if key is None or key not in names or found[key] != 1:
            out.append(line)
        elif len(names[key]) == 1:
            out.append(names[key][0] + line[len(line.split()[0]):])
        else:
            out.extend(split(line.split(), names[key]))
    return "\n".join(out)


def schematic_text():
    parts = []
    for name in SCHEMATIC:
        with open(os.path.join(ROOT, "circuits", f"{name}.sp")) as handle:
            parts.append(handle.read())
    return "\n".join(parts)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quosix.extracted MAGIC_NETLIST OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        if not re.search(r"^\.subckt\s", text, re.I | re.M):
            raise ExtractedError(f"{argv[0]}: no .subckt")
        merged = rename(merge(text), schematic_names(schematic_text()))
    except (ExtractedError, netlist.NetlistError, OSError) as error:
        print(f"extracted error: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(merged.replace("extracted by Magic", "extracted by Magic, stripes merged by quosix.extracted", 1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
