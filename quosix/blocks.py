"""Block Monte Carlo decks for the receiver model, and readers of what they write.

Each deck holds separate copies of a block, because copies made with m share one mismatch
draw. The model bench runs them on the corner's header with the kit's mismatch sections in
place of the plain ones; the agreement bench runs one copy on the plain header.

- lodrv: benches/lodrv.sp as it is (50 drivers, each on one mixer quad and the core's LO
  line, fLO = 1.5 GHz). It writes lodrv_edges.txt: every switch's turn-on and turn-off
  instant from the 50% points of its LO pulse, at the corner's own switch threshold.
  For the LO generator variant, benches/slicer.sp in its place (50 slicers, each ahead of a
  driver, the clock at 4.5 GHz) writes slicer_edges.txt in the same form, timed from the
  clock edges.
- core: copies of the drawn core, each with its own bias block and its three BB1 stages,
  fed from 2 x 50 ohm, with one LO phase held high at a time. AC at the model's LO
  frequencies and at three times each gives every mixer path's current into its BB1 per
  volt across the RF pins: LNA gain and phase, and the switch on-resistance against the
  LNA output node. The first phase runs again with a resistor in series with each BB1
  input, at both, for the impedance around each LNA's output loop.
- baseband: copies of BB1 (driven by a differential test current, loaded by two summing
  inputs) and of SUM (each input in turn, 2 pF per output side), at the 10 MHz offset.
"""

import os
import re

import numpy as np

from quosix import bench, measure
from quosix.bench import BenchError
from quosix.measure import MeasureError
from quosix.model import PATH_MAP

ROOT = bench.ROOT
PHASES = ("g1p", "g2p", "g3p", "g1n", "g2n", "g3n")   # LO gate nets in time order
STAGES = ("a", "b", "c")
OFFSET = 10e6
LOAD_OHM = 20.0    # series resistance per BB1 input pin in the loop-impedance run
# the model's LO frequencies; the core deck also runs at three times each
FREQUENCIES = np.linspace(0.5e9, 1.5e9, 9)

MISMATCH_LIBS = {"cornerMOSlv.lib": r"mos_\w+", "cornerRES.lib": r"res_\w+", "cornerCAP.lib": r"cap_\w+"}


def mismatch_header(header, folder, name="header_mismatch.spice", batch=None):
    """Copy of the corner's header with the kit's mismatch sections of MOS, rppd and cmim.

    Every instance then draws its own mismatch from the header's seed. A deck run in
    batches needs a seed of its own for each batch, or the batches would draw alike: batch
    b takes the header's seed times 1000 plus b + 1. Fails when a section or the seed is
    missing, so a header of another form cannot pass as drawn mismatch.
    """
    with open(header) as handle:
        lines = handle.read().split("\n")
    changed = set()
    seeds = 0
    for index, line in enumerate(lines):
        if batch is not None and line.lower().startswith(".option"):
            found = re.search(r"\bseed=(\d+)", line)
            if found:
                seed = int(found[1]) * 1000 + batch + 1
                lines[index] = line[:found.start()] + f"seed={seed}" + line[found.end():]
                seeds += 1
        words = line.split()
        if len(words) != 3 or words[0].lower() != ".lib":
            continue
        library = os.path.basename(words[1])
        if library not in MISMATCH_LIBS or not re.fullmatch(MISMATCH_LIBS[library], words[2]):
            continue
        section = words[2] + "_mismatch"
        with open(words[1]) as handle:
            sections = {found.lower() for found in re.findall(r"^\.lib\s+(\S+)", handle.read(), re.I | re.M)}
        if section.lower() not in sections:
            raise BenchError(f"{words[1]} has no section {section}")
        lines[index] = f".lib {words[1]} {section}"
        changed.add(library)
    missing = set(MISMATCH_LIBS) - changed
    if missing:
        raise BenchError(f"{header}: no plain section of {', '.join(sorted(missing))} to draw mismatch from")
    if batch is not None and seeds != 1:
        raise BenchError(f"{header}: {seeds} .option lines with a seed, expected one")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def read_complex(path):
    """Read an ngspice wrdata file of complex vectors: the scale, then re and im of each."""
    try:
        names, data = measure.read_columns(path, least_rows=1)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    pairs = names[1:]
    if len(names) < 3 or len(pairs) % 2 or any(pairs[2 * i] != pairs[2 * i + 1] for i in range(len(pairs) // 2)):
        raise BenchError(f"{path}: columns do not come in re/im pairs after the scale")
    values = {pairs[2 * i]: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(len(pairs) // 2)}
    return data[:, 0], values


def read_sweep(path, frequencies, columns):
    """The named complex columns of a wrdata file whose scale must be the given frequencies."""
    scale, values = read_complex(path)
    if scale.size != len(frequencies) or not np.allclose(scale, frequencies, rtol=1e-6):
        raise BenchError(f"{path}: frequencies {scale} are not {frequencies}")
    missing = [name for name in columns if name not in values]
    if missing:
        raise BenchError(f"{path}: no column {missing[0]}")
    return {name: values[name] for name in columns}


# LO driver

LODRV_COPIES = 50
# the LO chains whose switch instants the model draws from: benches/NAME.sp, writing NAME_edges.txt
CHAINS = ("lodrv", "slicer")


def lodrv_deck(header, cells, copies=LODRV_COPIES, chain="lodrv"):
    """benches/CHAIN.sp (the LO driver's bench, or the slicer's with the driver behind it) on
    the given header and cells, its own includes resolved.

    With fewer copies (nominal devices, where every copy is the same), the copies past that
    number are left out.
    """
    if chain not in CHAINS:
        raise BenchError(f"no LO chain {chain!r}; known: {', '.join(CHAINS)}")
    with open(os.path.join(ROOT, "benches", f"{chain}.sp")) as handle:
        body = handle.read().split("\n")
    lines = [body[0], f".include {header}", f".include {cells}"]
    kept, counted = 0, 0
    for line in body[1:]:
        copy = re.match(r"xc(\d+) ", line)
        if copy:
            if int(copy[1]) > copies:
                continue
            kept += 1
        if line.strip() == f"let copies = {LODRV_COPIES}":
            line = f"let copies = {copies}"
            counted += 1
        lines.append(line.replace("$ROOT", ROOT))
    if kept != copies or counted != 1:
        raise BenchError(f"benches/{chain}.sp does not hold {LODRV_COPIES} copies xc1 ... as the model expects")
    return lines


def read_edges(path, copies=None):
    """Switch instants of lodrv_edges.txt as arrays (copies, 2 paths, 2: on and off), in s.

    A mixer path is a pair of switches on one gate net (xp1 with xp2, xn1 with xn2) and is
    timed by the mean of the pair, as in the lodrv bench.
    """
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            words = line.split()
            try:
                if len(words) != 3:
                    raise ValueError
                rows.append((int(words[0]), float(words[1]), float(words[2])))
            except ValueError:
                raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if not rows or [row[0] for row in rows] != list(range(len(rows))) or len(rows) % 4:
        raise BenchError(f"{path}: switches are not numbered 0, 1, 2 ... in groups of four")
    data = np.array([row[1:] for row in rows])
    if not np.all(np.isfinite(data)) or np.any(np.abs(data) > 1e-9):
        raise BenchError(f"{path}: an instant is not finite or lies over 1 ns from its LO edge")
    switches = data.reshape(-1, 4, 2)
    if copies is not None and switches.shape[0] != copies:
        raise BenchError(f"{path}: {switches.shape[0]} copies, expected {copies}")
    return (switches[:, 0::2, :] + switches[:, 1::2, :]) / 2


# core

def core_netlist(title, header, cells, copies):
    """Copies of the core, each with its bias block and BB1 stages, and the LO gates at 0 V."""
    lines = [title, f".include {header}", f".include {cells}",
             f".include {ROOT}/circuits/quosix_bb1.sp", ".csparam vddval={vdd}",
             "vdd vdd 0 {vdd}"]
    for phase in PHASES:
        lines.append(f"v{phase} {phase} 0 0")
    for c in range(copies):
        n = f"_{c}"
        lines += [
            f"* copy {c}",
            f"vsp{n} sp{n} 0 dc 0 ac 0.5",
            f"vsn{n} sn{n} 0 dc 0 ac 0.5 180",
            f"rsp{n} sp{n} sp1{n} 50",
            f"rsn{n} sn{n} sn1{n} 50",
            f"csp{n} sp1{n} rfp{n} 1n",
            f"csn{n} sn1{n} rfn{n} 1n",
            f"iref{n} vdd iref{n} 50u",
            f"xbias{n} vdd 0 iref{n} ref025{n} ref06{n} ibcs{n} ibfd{n} iba{n} ibb{n} ibc{n} vdd vdd vdd quosix_bias",
            f"xcore{n} vdd 0 rfp{n} rfn{n} {' '.join(PHASES)} "
            + " ".join(f"b{s}{side}{n}" for s in STAGES for side in "pn")
            + f" ref025{n} ref06{n} ibcs{n} ibfd{n} quosix_core",
        ]
        for s in STAGES:
            for side in "pn":
                # a series resistor, 1 uohm, raised to LOAD_OHM for the loop-impedance run
                lines.append(f"vs{s}{side}{n} b{s}{side}{n} m{s}{side}{n} 0")
                lines.append(f"rx{s}{side}{n} m{s}{side}{n} i{s}{side}{n} 1e-6")
                lines.append(f"it{s}{side}{n} 0 t{s}{side}{n} 0")
            lines.append(f"xbb1{s}{n} vdd 0 i{s}p{n} i{s}n{n} v{s}p{n} v{s}n{n} ref025{n} ib{s}{n} "
                         f"t{s}p{n} t{s}n{n} quosix_bb1")
    return lines


def core_control(copies, name="core"):
    """AC with each LO phase held high in turn, at the model's LO frequencies and three times
    each: every copy's current into each BB1 per volt across its RF pins."""
    vectors = []
    saves = []
    for c in range(copies):
        n = f"_{c}"
        saves += [f"v(rfp{n})", f"v(rfn{n})"] + [f"i(vs{s}{side}{n})" for s in STAGES for side in "pn"]
        for s in STAGES:
            vectors.append(f"let y{s}{n} = (i(vs{s}p{n}) - i(vs{s}n{n}))/2/(v(rfp{n}) - v(rfn{n}))")
    names = " ".join(f"y{s}_{c}" for c in range(copies) for s in STAGES)
    start, stop = FREQUENCIES[0], FREQUENCIES[-1]
    points = len(FREQUENCIES)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", "save " + " ".join(saves)]
    for phase in PHASES:
        lines.append(f"alter v{phase} = $&vddval")
        for label, factor in (("fund", 1), ("third", 3)):
            lines.append(f"ac lin {points} {factor * start:.6e} {factor * stop:.6e}")
            lines += vectors
            lines.append(f"wrdata {name}_{phase}_{label}.txt {names}")
        lines.append(f"alter v{phase} = 0")
    # the first phase again with LOAD_OHM in series with each BB1 input pin
    lines.append(f"alter v{PHASES[0]} = $&vddval")
    lines += [f"alter @rx{s}{side}_{c}[resistance] = {LOAD_OHM}"
              for c in range(copies) for s in STAGES for side in "pn"]
    for label, factor in (("fund", 1), ("third", 3)):
        lines.append(f"ac lin {points} {factor * start:.6e} {factor * stop:.6e}")
        lines += vectors
        lines.append(f"wrdata {name}_load_{label}.txt {names}")
    lines += [".endc", ".end"]
    return lines


def read_core(folder, copies, name="core"):
    """Path admittances (copies, 2 LNAs, 6 phases, frequencies) at fLO and at 3 fLO.

    Each is the differential current into the path's BB1 per differential volt across the
    RF pins, signed as measured, with the phase held high. Fails if a path does not carry
    the sign of the phase map, or if the stage it feeds is not the one of the map.
    """
    out = {}
    for label, factor in (("fund", 1), ("third", 3)):
        gains = np.zeros((copies, 2, 6, len(FREQUENCIES)), dtype=complex)
        for k, phase in enumerate(PHASES):
            path = os.path.join(folder, f"{name}_{phase}_{label}.txt")
            values = read_sweep(path, factor * FREQUENCIES, [f"y{s}_{c}" for c in range(copies) for s in STAGES])
            for c in range(copies):
                currents = {s: values[f"y{s}_{c}"] for s in STAGES}
                fed = [PATH_MAP[lna][k][0] for lna in (0, 1)]
                idle = [s for s in STAGES if s not in fed]
                if len(idle) != 1:
                    raise BenchError(f"the phase map feeds one stage from both LNAs on phase {phase}")
                for lna in (0, 1):
                    stage = fed[lna]
                    # the stage that no path feeds on this phase shows the leakage of the off switches
                    if np.any(abs(currents[stage]) < 10 * abs(currents[idle[0]])):
                        raise BenchError(f"{path}: copy {c}: LNA {lna + 1} does not feed stage {stage} "
                                         f"on phase {phase}")
                    gains[c, lna, k] = currents[stage]
        # every path against LNA 1 on the first phase, each with the sign of the map
        signs = np.array([[sign for _, sign in PATH_MAP[lna]] for lna in (0, 1)])
        agree = np.real(gains * signs[None, :, :, None] * np.conj(gains[:, :1, :1, :]))
        if np.any(agree <= 0):
            c, lna, k, _ = np.argwhere(agree <= 0)[0]
            raise BenchError(f"{name}_{PHASES[k]}_{label}: copy {c}: LNA {lna + 1} feeds its stage "
                             f"against the sign of the phase map")
        out[label] = gains
    # loop impedance at fLO and 3 fLO: with R in series with each input pin, the
    # differential-mode current I = (ip - in)/2 sees 2R more, and 1/I grows linearly with it:
    #     Z_loop = 2R I(R) / (I(0) - I(R))
    loop = np.zeros((copies, 2, 2, len(FREQUENCIES)), dtype=complex)
    for h, (label, factor) in enumerate((("fund", 1), ("third", 3))):
        path = os.path.join(folder, f"{name}_load_{label}.txt")
        values = read_sweep(path, factor * FREQUENCIES, [f"y{s}_{c}" for c in range(copies) for s in STAGES])
        for c in range(copies):
            for lna in (0, 1):
                loaded, free = values[f"y{PATH_MAP[lna][0][0]}_{c}"], out[label][c, lna, 0]
                if np.any(abs(free - loaded) <= 1e-6 * abs(free)):
                    raise BenchError(f"{path}: copy {c}: the series resistors do not change the current")
                loop[c, h, lna] = 2 * LOAD_OHM * loaded / (free - loaded)
    return out["fund"], out["third"], loop


# baseband

def baseband_netlist(title, header, cells, copies):
    """Copies of BB1 (test current in, two summing loads) and of SUM, each with a bias block."""
    lines = [title, f".include {header}", f".include {cells}",
             f".include {ROOT}/circuits/quosix_bb1.sp", f".include {ROOT}/circuits/quosix_sum.sp",
             "vdd vdd 0 {vdd}"]
    for c in range(copies):
        n = f"_{c}"
        lines += [
            f"* copy {c}",
            f"iref{n} vdd iref{n} 50u",
            f"xbias{n} vdd 0 iref{n} ref025{n} ref06{n} ibcs{n} ibfd{n} iba{n} ibb{n} ibc{n} "
            f"ibs1{n} ibs2{n} ibs3{n} quosix_bias",
            # BB1: a differential test current into its inputs, each output loaded by the two
            # summing inputs it drives (2 x 20 kohm to the 0.25 V virtual grounds)
            f"itb{n} inn{n} inp{n} dc 0 ac 0",
            f"xbb1{n} vdd 0 inp{n} inn{n} vp{n} vn{n} ref025{n} iba{n} tp{n} tn{n} quosix_bb1",
            f"itp{n} 0 tp{n} 0",
            f"itn{n} 0 tn{n} 0",
            f"rlp{n} vp{n} ref025{n} 10k",
            f"rln{n} vn{n} ref025{n} 10k",
            # SUM: each input pair driven in turn around the 0.25 V common mode
            f"vap{n} ap{n} ref025{n} dc 0 ac 0",
            f"van{n} an{n} ref025{n} dc 0 ac 0",
            f"vbp{n} bp{n} ref025{n} dc 0 ac 0",
            f"vbn{n} bn{n} ref025{n} dc 0 ac 0",
            f"xsum{n} vdd 0 ap{n} an{n} bp{n} bn{n} op{n} on{n} ref025{n} ibs1{n} quosix_sum",
            f"clp{n} op{n} 0 2p",
            f"cln{n} on{n} 0 2p",
        ]
    return lines


def baseband_control(copies, name="baseband"):
    """AC at the offset: each BB1 driven by its test current, then each SUM input pair."""
    z = " ".join(f"z_{c}" for c in range(copies))
    w = " ".join(f"w_{c}" for c in range(copies))
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "save " + " ".join(
                  f"v(vp_{c}) v(vn_{c}) v(inp_{c}) v(inn_{c}) v(op_{c}) v(on_{c})" for c in range(copies))]
    drive_bb1 = [f"alter @itb_{c}[acmag] = 1" for c in range(copies)]
    lines += drive_bb1 + [f"ac lin 1 {OFFSET:.6e} {OFFSET:.6e}"]
    lines += [f"let z_{c} = v(vp_{c}) - v(vn_{c})" for c in range(copies)]
    lines += [f"wrdata {name}_bb1.txt {z}"]
    lines += [f"let z_{c} = v(inp_{c}) - v(inn_{c})" for c in range(copies)]
    lines += [f"wrdata {name}_bb1_in.txt {z}"]
    lines += [f"alter @itb_{c}[acmag] = 0" for c in range(copies)]
    for pin in ("a", "b"):
        lines += [f"alter @v{pin}p_{c}[acmag] = 0.5" for c in range(copies)]
        lines += [f"alter @v{pin}n_{c}[acmag] = 0.5" for c in range(copies)]
        lines += [f"alter @v{pin}n_{c}[acphase] = 180" for c in range(copies)]
        lines += [f"ac lin 1 {OFFSET:.6e} {OFFSET:.6e}"]
        lines += [f"let w_{c} = v(op_{c}) - v(on_{c})" for c in range(copies)]
        lines += [f"wrdata {name}_sum_{pin}.txt {w}"]
        lines += [f"alter @v{pin}p_{c}[acmag] = 0" for c in range(copies)]
        lines += [f"alter @v{pin}n_{c}[acmag] = 0" for c in range(copies)]
    lines += [".endc", ".end"]
    return lines


def read_baseband(folder, copies, name="baseband"):
    """BB1 transimpedance and input impedance (ohm per ampere of differential current) and
    the SUM weights of inputs a and b."""
    found = {}
    for label in ("bb1", "bb1_in", "sum_a", "sum_b"):
        prefix = "z" if label.startswith("bb1") else "w"
        columns = [f"{prefix}_{c}" for c in range(copies)]
        values = read_sweep(os.path.join(folder, f"{name}_{label}.txt"), np.array([OFFSET]), columns)
        found[label] = np.array([values[column][0] for column in columns])
    return found["bb1"], found["bb1_in"], np.stack([found["sum_a"], found["sum_b"]], axis=1)
