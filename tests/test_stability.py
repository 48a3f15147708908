import math
import os

import numpy as np
import pytest

from quosix import stability


def probe_runs(forward, left, right):
    """Tian's four measurements at a break between a Thevenin source -forward*v(y) behind
    impedance `left` and a load `right`, with the series probe's + side on y and the shunt
    probe pushing into y."""
    def solve(volts, amps):
        values = []
        for a, b, c in zip(forward, left, right):
            matrix = np.array([[-1 / b, -a / b, -1], [0, 1 / c, -1], [-1, 1, 0]], dtype=complex)
            vx, vy, through = np.linalg.solve(matrix, np.array([0, amps, volts], dtype=complex))
            values.append((vy, -through))
        return np.array(values).T
    vv, iv = solve(1, 0)
    vi, ii = solve(0, 1)
    return vv, iv, vi, ii


def test_tian_recovers_loaded_loop_gain(tmp_path):
    freq = np.logspace(3, 10, 50)
    s = 2j * np.pi * freq
    forward = 1000 / (1 + s / 1e5)
    left = 2e3 + 0 * s
    right = 1 / (s * 1e-12) + 5e3
    expected = forward * right / (left + right)
    vv, iv, vi, ii = probe_runs(forward, left, right)
    for kind, (y, current) in (("v", (vv, iv)), ("i", (vi, ii))):
        with open(tmp_path / f"stability_k_{kind}.txt", "w") as handle:
            handle.write("frequency yre yim ire iim\n")
            for row in zip(freq, y.real, y.imag, current.real, current.imag):
                handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    _, gain = stability.loop_gain(str(tmp_path), "k")
    assert np.allclose(gain, expected, rtol=1e-9)


def two_pole(freq, dc, first, second):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(3, 11, 20001)
    gain = two_pole(freq, 1000, 1e4, 1e7)
    # unity crossing: |T| = 1, solved numerically on a fine grid
    crossing = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e7))
    assert stability.phase_margin(gain) == pytest.approx(expected, abs=0.05)
    assert 40 < expected < 60


def test_phase_margin_reads_a_factor_of_two():
    freq = np.logspace(3, 11, 4001)
    once = stability.phase_margin(two_pole(freq, 1000, 1e4, 1e7))
    twice = stability.phase_margin(two_pole(freq, 2000, 1e4, 1e7))
    assert twice < once - 5


def test_phase_margin_of_small_loop_is_180():
    freq = np.logspace(3, 11, 401)
    assert stability.phase_margin(two_pole(freq, 0.5, 1e4, 1e7)) == 180


def test_gain_margin_of_three_pole_loop():
    freq = np.logspace(3, 11, 40001)
    s = 2j * np.pi * freq
    pole = 2 * np.pi * 1e7
    gain = 4 / (1 + s / pole) ** 3
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| = 4/8
    assert stability.gain_margin(gain) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_gain_margin_of_positive_feedback_at_dc():
    freq = np.logspace(3, 9, 601)
    gain = -0.25 / (1 + 2j * np.pi * freq / 1e6)
    assert stability.gain_margin(gain) == pytest.approx(20 * math.log10(4), abs=0.01)


NETLIST = """* test cell
.subckt amp vdd vss inp inn outp outn vcm
xm1 a inp tail vdd sg13_lv_pmos w=4u l=0.5u
xm2 outp cmc vss vss sg13_lv_nmos w=2u l=1u
xm3 outn cmc vss vss sg13_lv_nmos w=2u l=1u
xm4 cmc cmc vss vss sg13_lv_nmos w=1u l=1u
xr1 cmc vcm vss rppd w=1u l=10u
.ends amp
"""


def test_open_loop_moves_only_gates():
    lines = stability.open_loop(stability.logical_lines(NETLIST), "amp", "cmc", stability.gates_only)
    text = "\n".join(lines)
    assert "xm2 outp cmc_tian vss vss" in text
    assert "xm3 outn cmc_tian vss vss" in text
    # the diode keeps its drain on the driving side, its gate moves
    assert "xm4 cmc cmc_tian vss vss" in text
    assert "xr1 cmc vcm vss rppd" in text
    assert "vtian_cmc cmc_tian cmc dc 0 ac 0" in text
    assert text.index("vtian_cmc") < text.index(".ends amp")


def test_open_loop_refuses_missing_net():
    with pytest.raises((stability.StabilityError, stability.NetlistError)):
        stability.open_loop(stability.logical_lines(NETLIST), "amp", "nonet", stability.gates_only)
    with pytest.raises((stability.StabilityError, stability.NetlistError)):
        stability.open_loop(stability.logical_lines(NETLIST), "other", "cmc", stability.gates_only)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "stability_k_v.txt"
    path.write_text("frequency yre yim ire\n1 2 3 4\n")
    with pytest.raises((stability.StabilityError, stability.NetlistError)):
        stability.read_run(str(path))


def test_lna_loops_on_the_flat_extracted_core():
    path = os.path.join(os.path.dirname(__file__), "cases", "core_extracted.sp")
    with open(path) as handle:
        lines = stability.logical_lines(handle.read())
    found = stability.lna_loops(lines, "xrx.xcore")
    assert ("pm_lna_cm", "quosix_core", ["xlna1_cmc"], "se", ["xrx.xcore"]) in found
    assert ("gm_lna_dm", "quosix_core", ["xlna2_cgp", "xlna2_cgn"], "dm", ["xrx.xcore"]) in found
    assert len(found) == 6
    opened = stability.open_loop(lines, "quosix_core", "xlna1_cmc", stability.gates_only)
    text = "\n".join(opened)
    # only the trim device's gate moves; the resistor and the coupling capacitor stay
    assert "X6 xlna1_sinkbias xlna1_cmc_tian vdd vdd" in text
    assert "X5 xlna1_cmc xlna1_mirror vss rppd" in text
    assert "C1 xlna1_cmc xlna1_drainp" in text


def test_lna_loops_on_the_schematic_core():
    lines = stability.logical_lines(".subckt quosix_core a b\nxlna1 a b quosix_lna\nxlna2 a b quosix_lna\n.ends\n")
    found = stability.lna_loops(lines, "xrx.xcore")
    assert ("pm_lna_cm", "quosix_lna", ["cmc"], "se", ["xrx.xcore.xlna1", "xrx.xcore.xlna2"]) in found
