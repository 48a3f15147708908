"""The drawn core's extracted netlist, reduced for the receiver's transients.

Magic writes every gate stripe of a multi-finger MOS as a device of its own, which gives the
core about ten times the schematic's device count and the receiver's transients several
times their run time. Here the stripes of one transistor (same model, length, gate, bulk
and channel nets) are merged back into one device with their widths, finger counts and
junction areas and perimeters summed, and dummies with every terminal on one net are
dropped. Capacitors, resistors and every other line are kept as Magic wrote them, so the
wiring capacitance is unchanged. Merged stripes share one mismatch draw, the pessimistic
side. A device that the schematic splits on purpose for its mismatch (the LO driver's
first-stage PMOS) must not be merged this way once it is drawn.

    python3 -m quosix.extracted MAGIC_NETLIST OUT
"""

import re
import sys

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


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m quosix.extracted MAGIC_NETLIST OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        if not re.search(r"^\.subckt\s", text, re.I | re.M):
            raise ExtractedError(f"{argv[0]}: no .subckt")
        merged = merge(text)
    except (ExtractedError, OSError) as error:
        print(f"extracted error: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(merged.replace("extracted by Magic", "extracted by Magic, stripes merged by quosix.extracted", 1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
