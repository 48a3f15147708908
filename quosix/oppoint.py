"""Operating point of the receiver at the corner, with every LO phase held low.

Prints the smallest saturation margin over every MOS of the LNAs, the OTAs and the bias
block, with that device's name, and the current of each common-gate device against its
design value. The margin is Vds - Vdsat in the sense of the device's own channel (the PSP
model's vsat). The mixer switches, which carry no drain-source voltage at rest, and the LO
drivers, which are logic, are left out.

    signoff sim signoff/quosix.toml op --corner ss_hot
"""

import os
import re
import sys

from quosix import bench, measure, netlist
from quosix.bench import BenchError
from quosix.measure import MeasureError

CG_DESIGN_A = 400e-6        # each common-gate device, by the LNA's match (quosix_lna)
# the common-gate devices, each written as two stripe groups (xmcgp1 and xmcgp2) whose
# currents add
CG_DEVICE = re.compile(r"^(.*xmcg[pn])\d*$")
PARAMETERS = ("vsat", "vds", "vdss", "ids")
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}    # the kit's wrappers, each holding one N device


def judged_devices(text):
    """{name: (group, ngspice device)} of every MOS of the LNAs, OTAs and bias block in the
    receiver, named by its instance path under xrx. Fails on a core device that has no
    schematic name, since it cannot be told from a switch."""
    devices = {}
    for path, model, _, _ in netlist.leaf_devices(netlist.logical_lines(text), "quosix_rx"):
        if model not in MOS:
            continue
        if path[0].startswith("xdrv") or any(part.startswith("xmx_") for part in path):
            continue
        if path[0] == "xcore":
            group = "lna"
            if path[-1][:1] == "X" and path[-1][1:].isdigit():
                raise BenchError(f"core device {path[-1]} has no schematic name (quosix.extracted names them)")
        elif "xota" in path:
            group = "ota"
        elif path[0] == "xbias":
            group = "bias"
        else:
            raise BenchError(f"device {'.'.join(path)} is in no judged group")
        name = ".".join(("xrx",) + path)
        devices[name] = (group, f"n.{name}.n{model}".lower())
    if not devices:
        raise BenchError("no MOS device found in the receiver")
    return devices


def control(devices, output="op_devices.txt"):
    lines = [".control", "set num_threads=1", "option numdgt=12", "op"]
    first = True
    for _, device in devices.values():
        for parameter in PARAMETERS:
            lines.append(f"print @{device}[{parameter}] {'>' if first else '>>'} {output}")
            first = False
    return lines + [".endc", ".end"]


def read_devices(path, devices):
    """{name: {parameter: value}} from the printed operating point."""
    try:
        printed = {key.lower(): value for key, value in measure.read_params(path).items()}
    except MeasureError as error:
        raise BenchError(str(error)) from None
    found = {}
    for name, (_, device) in devices.items():
        values = {}
        for parameter in PARAMETERS:
            key = f"@{device}[{parameter}]"
            if key not in printed:
                raise BenchError(f"{path}: no {parameter} of {name}")
            values[parameter] = printed[key]
        found[name] = values
    return found


def figures(devices, found):
    """The smallest margin with its device, per group and over all, and the common-gate
    currents against their design value."""
    result = {}
    notes = []
    for group in sorted({group for group, _ in devices.values()}):
        members = [name for name, (kind, _) in devices.items() if kind == group]
        worst = min(members, key=lambda name: found[name]["vsat"])
        result[f"margin_{group}_v"] = found[worst]["vsat"]
        notes.append(f"smallest margin of the {group} devices: {worst}, {found[worst]['vsat'] * 1e3:.1f} mV "
                     f"(Vds {found[worst]['vds']:.3f} V, Vdsat {found[worst]['vdss']:.3f} V)")
    worst = min(devices, key=lambda name: found[name]["vsat"])
    result["margin_v"] = found[worst]["vsat"]
    notes.append(f"smallest margin: {worst}")
    currents = {}
    for name, (group, _) in devices.items():
        found_cg = CG_DEVICE.match(name)
        if group == "lna" and found_cg:
            currents[found_cg[1]] = currents.get(found_cg[1], 0.0) + found[name]["ids"]
    if len(currents) != 4:
        raise BenchError(f"{len(currents)} common-gate devices found, expected 4")
    for name, current in currents.items():
        notes.append(f"{name}: {current * 1e6:.1f} uA")
    result["cg_min_ua"] = min(currents.values()) * 1e6
    result["cg_max_ua"] = max(currents.values()) * 1e6
    result["cg_error_pct"] = max(abs(current / CG_DESIGN_A - 1) for current in currents.values()) * 100
    return result, notes


def main():
    try:
        folder, header, cells = bench.signoff_paths()
        text = bench.receiver_text(cells)
        devices = judged_devices(text)
        deck = bench.deck_head("QUOSIX operating point, LO held low", header) + [text] + bench.static_fixture()
        bench.run_ngspice(folder, "op", deck + control(devices))
        result, notes = figures(devices, read_devices(os.path.join(folder, "op_devices.txt"), devices))
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"op error: {error}", file=sys.stderr)
        return 1
    bench.print_figures(result, [f"{len(devices)} devices of the LNAs, OTAs and bias block"] + notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
