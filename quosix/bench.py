"""Shared parts of the command benches: the receiver's netlist, its static testbench, ngspice."""

import os
import re
import subprocess

from quosix import measure, netlist
from quosix.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = ["quosix_core", "quosix_bb1", "quosix_sum", "quosix_rx"]
FAILED = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.I)


# the second static LO state of the command benches: lo1p held high, the other phases low
LO1P_HIGH = "alter @vlo1p[dc] = $&vddval"


class BenchError(Exception):
    pass


def signoff_paths():
    """The run folder, the corner's header and the leaf cells that signoff hands a command."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def defined_subckts(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M))


def receiver_text(cells):
    """The leaf cells that signoff supplied, followed by the project's parent cells.

    A parent that signoff supplied itself (the drawn core, as extracted) is not added again.
    """
    with open(cells) as handle:
        parts = [handle.read()]
    supplied = defined_subckts(parts[0])
    for name in PARENTS:
        if name in supplied:
            continue
        with open(os.path.join(ROOT, "circuits", f"{name}.sp")) as handle:
            parts.append(handle.read())
    return "\n".join(parts)


def schematic_lines(name):
    """Logical lines of a parent's schematic in circuits/, for names that extraction flattens."""
    with open(os.path.join(ROOT, "circuits", f"{name}.sp")) as handle:
        return netlist.logical_lines(handle.read())


def core_is_flat(lines):
    """True for the extracted core, which holds the LNAs' devices flat where the schematic
    has quosix_lna instances. Fails where there is no quosix_core."""
    netlist.subckt_body(lines, "quosix_core")
    try:
        netlist.instances_of(lines, "quosix_core", "quosix_lna")
    except netlist.NetlistError:
        return True
    return False


def deck_head(title, header):
    """Title, the corner's header, and vdd as the control vector vddval for LO1P_HIGH."""
    return [title, f".include {header}", ".csparam vddval={vdd}"]


BENCH_INCLUDE = re.compile(r"^\.include\s+\$ROOT/benches/(\S+)\s*$", re.I)


def bench_lines(name):
    """A file of benches/ with the testbench files that it includes written in place, and
    its includes of cells left out (the command benches supply their cells themselves)."""
    lines = []
    with open(os.path.join(ROOT, "benches", name)) as handle:
        for line in handle.read().split("\n"):
            nested = BENCH_INCLUDE.match(line)
            if nested:
                lines += bench_lines(nested[1])
            elif not line.lower().startswith(".include"):
                lines.append(line)
    return lines


def fixture(lo):
    """The receiver's testbench without its cells, followed by the LO sources of
    benches/LO (lo_run.inc or lo_static.inc)."""
    return bench_lines("fixture_rx.inc") + bench_lines(lo)


def static_fixture():
    """The receiver's testbench with no tone and every LO phase held low."""
    return [".param flo=1e9 frf=1.01e9 vhalf=0 fblk=1e9 vblk=0"] + fixture("lo_static.inc")


def print_figures(result, notes=()):
    """A command bench's output: its notes as comment lines, then `name = value` lines."""
    for note in notes:
        print(f"# {note}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


def run_ngspice(folder, name, lines):
    """Write the deck NAME.sp in folder, run it, and fail on any ngspice error in NAME.log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        bad = [line.strip() for line in handle if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:3] or done.returncode}")


def run_with_nodesets(folder, name, deck, control, prelude=()):
    """Run a deck whose analyses each find their own operating point, from a first one.

    The copies of a block take hundreds of gmin steps to the operating point, and each AC
    analysis finds it again, so a first run finds it once and the analyses start from its
    node voltages (.nodeset, which each analysis releases before it converges on its own).
    ngspice's time per iteration grows with the square of the number of nodesets (8.5 s per
    iteration for 20 cores, 7 ms for 4), so such decks are run in batches of a few copies.
    prelude: control lines that set the state of the analyses (an LO phase held high), run
    before the first operating point as well.
    """
    op_control = ([".control", "set num_threads=1", "option numdgt=12"] + list(prelude)
                  + ["op", f"print all > {name}_op.txt", ".endc", ".end"])
    run_ngspice(folder, f"{name}_op", deck + op_control)
    run_ngspice(folder, name, deck + nodesets(os.path.join(folder, f"{name}_op.txt")) + control)


def nodesets(path):
    """.nodeset lines from the node voltages that ngspice `print all` wrote after an op."""
    try:
        printed = measure.read_params(path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    # branch currents are named with # or as i(...)
    lines = [f".nodeset v({node})={value:.10e}" for node, value in printed.items()
             if "#" not in node and "(" not in node]
    if not lines:
        raise BenchError(f"{path}: no node voltages")
    return lines
