import os
import shutil

import numpy as np
import pytest

from quosix import divider
from quosix.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD_PS = 1000        # clock period of the written runs
STEP_PS = 25


def write_divider_run(folder, order=divider.PHASES, selects=divider.SELECTS, settle=True):
    """A divider run as the deck writes it, 12 ns on 25 ps steps: ck at 1 GHz, and each phase
    a pulse from 75 ps after its opening edge to 25 ps after its closing one, its select line
    high from 275 ps before the opening edge to 600 ps after it. order and selects name the
    columns in time order, so that a swap writes two phases in the wrong place. Times are
    whole picoseconds, so that no sample falls on the wrong side of an edge."""
    time_ps = np.arange(0, 12000 + STEP_PS, STEP_PS)
    lo_period = 3 * PERIOD_PS

    def window(start, stop):
        return np.where(np.mod(time_ps - start, lo_period) <= stop - start, 1.2, 0.0)

    columns = {"v(xlogen.ck)": np.where(np.mod(time_ps, PERIOD_PS) < PERIOD_PS // 2, 1.2, 0.0)}
    for index, (phase, select) in enumerate(zip(order, selects)):
        opening = index * PERIOD_PS // 2
        columns[f"v(x{phase}.gate)"] = window(opening + 75, opening + PERIOD_PS // 2 + 25)
        columns[f"v(xlogen.{select})"] = window(opening - 275, opening + 600)
    names = ["v(xlogen.ck)"] + [f"v(x{phase}.gate)" for phase in divider.PHASES] + \
            [f"v(xlogen.{select})" for select in divider.SELECTS]
    with open(os.path.join(folder, "divider.txt"), "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row, instant in enumerate(time_ps):
            handle.write(" ".join([f"{instant * 1e-12:.6e}"] + [f"{columns[name][row]:.4f}" for name in names]) + "\n")
    with open(os.path.join(folder, "divider_params.txt"), "w") as handle:
        handle.write(f"fck = {1e12 / PERIOD_PS:g}\nvdd = 1.2\n" + ("settle = 1e-9\n" if settle else ""))
    return str(folder)


# pulse count

def test_pulses_in_order(tmp_path):
    figures = divider.divider_figures(write_divider_run(tmp_path))
    assert figures["pulse_errors"] == 0
    assert figures["lo_periods"] == 3
    # selects rise 300 ps before their edge, and the 90% point is read on 25 ps steps
    assert 250 < figures["select_setup_ps"] < 300


def test_swapped_phases_counted(tmp_path):
    # lo2n and lo3n written in each other's place, with their select lines
    order = ("lo1p", "lo2p", "lo3p", "lo1n", "lo3n", "lo2n")
    selects = ("m0", "s0", "m1", "s1", "s2", "m2")
    figures = divider.divider_figures(write_divider_run(tmp_path, order, selects))
    assert figures["pulse_errors"] > 0


def test_missing_parameter_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="settle"):
        divider.divider_figures(write_divider_run(tmp_path, settle=False))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        divider.divider_figures(str(tmp_path))


def test_dropped_pulse_counted(tmp_path):
    write_divider_run(tmp_path)
    path = tmp_path / "divider.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(xlo3p.gate)")
    rows = []
    for line in lines[1:]:
        values = line.split()
        # the lo3p pulse of the second LO period, after the settling time
        if 3.9e-9 < float(values[0]) < 4.7e-9:
            values[column] = "0.0000"
        rows.append(" ".join(values))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    assert divider.divider_figures(str(tmp_path))["pulse_errors"] == 1


# ring states

def test_state_periods():
    states = [[1, 1, 0], [0, 1, 1], [0, 0, 1], [1, 0, 0], [0, 1, 0], [0, 0, 1]]
    assert divider.state_periods(states) == 2
    assert divider.state_periods([[1, 0, 0], [0, 1, 0], [0, 0, 1], [1, 0, 0]]) == 0
    # a one-hot state that does not move on is not the cycle
    assert divider.state_periods([[1, 0, 0]] * 6) is None
    assert divider.state_periods([[0, 0, 0]] * 6) is None


def test_recovery_case():
    figures, notes, missing = divider.recovery_figures(os.path.join(CASES, "recovery_small"))
    # copy 1 stays in 000, so the worst is the whole run: the state at the release and
    # eight falling edges
    assert figures["periods_worst"] == 9
    # the case releases at 0, before its first falling edge shows the start again, so the
    # start is read twice and counts one period more than the ring took
    assert any("from 110: one-hot after 3 periods" in note for note in notes)
    # the case has one pulse on two phases of copy 0 only, so no overlap is read
    assert "quad_overlap_ps" not in figures
    assert len(missing) == 2


def test_overlap():
    assert divider.longest_overlap([(0, 1)], [(2, 3)]) == 0
    assert divider.longest_overlap([(0, 1), (2, 4)], [(3, 5)]) == 1
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert divider.intervals(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5) == [(0.5, 2.5)]


def test_missing_copy_is_an_error(tmp_path):
    source = os.path.join(CASES, "recovery_small")
    shutil.copy(os.path.join(source, "recovery_params.txt"), tmp_path)
    shutil.copy(os.path.join(source, "recovery_0.txt"), tmp_path)
    with pytest.raises(MeasureError, match="recovery_1"):
        divider.recovery_figures(str(tmp_path))


def test_regular_edges():
    edges = np.array([0.4, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(divider.regular(edges, 1.0)) == [1.0, 2.0, 3.0, 4.0, 5.0]
    # only the last edge is left when no interval fits
    assert len(divider.regular(np.array([0.0, 0.3, 0.6]), 1.0)) == 1
