import os
import shutil

import numpy as np
import pytest

from quosix import divider
from quosix.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# pulse count

def test_pulses_in_order():
    figures = divider.divider_figures(os.path.join(CASES, "divider_good"))
    assert figures["pulse_errors"] == 0
    assert figures["lo_periods"] == 3
    # selects rise 300 ps before their edge, and the 90% point is read on 25 ps steps
    assert 250 < figures["select_setup_ps"] < 300


def test_swapped_phases_counted():
    figures = divider.divider_figures(os.path.join(CASES, "divider_swapped"))
    assert figures["pulse_errors"] > 0


def test_missing_parameter_is_an_error():
    with pytest.raises(MeasureError, match="settle"):
        divider.divider_figures(os.path.join(CASES, "divider_missing"))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        divider.divider_figures(str(tmp_path))


def test_dropped_pulse_counted(tmp_path):
    source = os.path.join(CASES, "divider_good")
    for name in os.listdir(source):
        shutil.copy(os.path.join(source, name), tmp_path)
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
    # copy 1 stays in 000, so the worst is the whole run
    assert figures["periods_worst"] == 8
    assert any("from 110: one-hot after 2 periods" in note for note in notes)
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
