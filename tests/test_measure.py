import math
import os

import numpy as np
import pytest

from quosix import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sampled(amplitude, freq, phase, start=0.0, stop=200e-9, points=40001, uneven=False):
    time = np.linspace(start, stop, points)
    if uneven:
        # ngspice-like uneven steps, dense near some points
        stretch = np.linspace(0, 1, points)
        time = start + (stop - start) * (stretch + 0.02 * np.sin(2 * np.pi * 7 * stretch) / (2 * np.pi * 7))
    return time, amplitude * np.cos(2 * np.pi * freq * time + phase)


# single-bin DFT

def test_amplitude_and_phase_exact():
    time, value = sampled(0.0123, 10e6, 0.7)
    result = measure.tone(time, value, 10e6, 100e-9, 200e-9)
    assert abs(abs(result) - 0.0123) < 1e-6 * 0.0123
    assert abs(np.angle(result) - 0.7) < 1e-6


def test_uneven_steps():
    time, value = sampled(1.0, 10e6, -2.0, uneven=True, points=200001)
    result = measure.tone(time, value, 10e6, 100e-9, 200e-9)
    assert abs(abs(result) - 1.0) < 1e-6
    assert abs(np.angle(result) + 2.0) < 1e-6


def test_other_bins_rejected():
    time = np.linspace(0, 200e-9, 80001)
    value = 0.5 * np.cos(2 * np.pi * 10e6 * time) + 3.0 * np.cos(2 * np.pi * 20e6 * time + 1) + 0.8
    result = measure.tone(time, value, 10e6, 100e-9, 200e-9)
    assert abs(abs(result) - 0.5) < 1e-6


def test_factor_two_caught():
    time, value = sampled(2.0, 10e6, 0.0)
    result = measure.tone(time, value, 10e6, 100e-9, 200e-9)
    assert abs(abs(result) - 1.0) > 0.5


def test_swapped_sign_caught():
    time, value = sampled(1.0, 10e6, 0.3)
    positive = measure.tone(time, value, 10e6, 100e-9, 200e-9)
    negative = measure.tone(time, -value, 10e6, 100e-9, 200e-9)
    assert abs(positive + negative) < 1e-9
    assert abs(abs(measure.phase_error(positive, negative, 0.0)) - 180) < 1e-6


def test_swapped_edge_caught():
    # a sine that starts on the falling edge reads 180 degrees from one on the rising edge
    time = np.linspace(0, 200e-9, 40001)
    rising = measure.tone(time, np.sin(2 * np.pi * 10e6 * time), 10e6, 100e-9, 200e-9)
    falling = measure.tone(time, -np.sin(2 * np.pi * 10e6 * time), 10e6, 100e-9, 200e-9)
    assert abs(np.angle(rising) + math.pi / 2) < 1e-6
    assert abs(np.angle(falling) - math.pi / 2) < 1e-6


def test_window_must_hold_whole_periods():
    time, value = sampled(1.0, 10e6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 10e6, 100e-9, 195e-9)


def test_window_outside_data():
    time, value = sampled(1.0, 10e6, 0.0, stop=150e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, value, 10e6, 100e-9, 200e-9)


# tone fitted in a settling window

def settling(amplitude, phase, decay=0.0, tau=16e-9, ripple=0.0, points=60001, stop=140e-9):
    """A 10 MHz tone with a start-up decay and LO ripple at 1, 3 and 5 GHz, on uneven steps."""
    stretch = np.linspace(0, 1, points)
    time = stop * (stretch + 0.02 * np.sin(2 * np.pi * 7 * stretch) / (2 * np.pi * 7))
    value = (amplitude * np.cos(2 * np.pi * 10e6 * time + phase) + decay * np.exp(-time / tau)
             + ripple * sum(np.cos(2 * np.pi * k * 1e9 * time) / k for k in (1, 3, 5)) + 0.3e-3)
    return time, value


def test_settled_tone_exact_on_a_clean_tone():
    time, value = settling(0.0123, 0.7)
    result = measure.settled_tone(time, value, 10e6, 40e-9, 140e-9, 1e-9)
    assert abs(result) == pytest.approx(0.0123, rel=1e-5)
    assert np.angle(result) == pytest.approx(0.7, abs=1e-5)


def test_settled_tone_takes_up_the_decay_that_the_dft_reads():
    # a start-up decay 100 times the tone, 16 ns, and LO ripple 50 times the tone
    time, value = settling(1e-4, -2.0, decay=1e-2, ripple=5e-3)
    fitted = measure.settled_tone(time, value, 10e6, 40e-9, 140e-9, 1e-9)
    plain = measure.tone(time, value, 10e6, 40e-9, 140e-9)
    assert abs(fitted) == pytest.approx(1e-4, rel=1e-3)
    assert np.angle(fitted) == pytest.approx(-2.0, abs=1e-3)
    assert abs(abs(plain) / 1e-4 - 1) > 0.5


def test_settled_tone_rejects_the_offset_harmonics():
    time, value = settling(0.5, 0.0)
    value = value + 3.0 * np.cos(2 * np.pi * 40e6 * time + 1) + 0.2 * np.cos(2 * np.pi * 20e6 * time)
    result = measure.settled_tone(time, value, 10e6, 40e-9, 140e-9, 1e-9)
    assert abs(result) == pytest.approx(0.5, rel=1e-5)


def test_settled_tone_catches_a_factor_two_and_a_sign():
    time, value = settling(1.0, 0.3)
    single = measure.settled_tone(time, value, 10e6, 40e-9, 140e-9, 1e-9)
    double = measure.settled_tone(time, 2 * value, 10e6, 40e-9, 140e-9, 1e-9)
    negative = measure.settled_tone(time, -value, 10e6, 40e-9, 140e-9, 1e-9)
    assert abs(double / single - 2) < 1e-6
    assert abs(single + negative) < 1e-6


@pytest.mark.parametrize("start, stop, period", [(40e-9, 135e-9, 1e-9), (0.5e-9, 100.5e-9, 1e-9),
                                                 (40e-9, 140e-9, 0.0), (60e-9, 160e-9, 1e-9)])
def test_settled_tone_refuses_a_bad_window(start, stop, period):
    time, value = settling(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_tone(time, value, 10e6, start, stop, period)


def test_settled_tone_refuses_unequal_lengths():
    time, value = settling(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settled_tone(time, value[:-1], 10e6, 40e-9, 140e-9, 1e-9)


def test_phase_error_wraps():
    first = complex(1, 0)
    second = np.exp(1j * math.radians(59.0))
    assert abs(measure.phase_error(first, second, 60.0) + 1.0) < 1e-9
    assert abs(measure.phase_error(first, np.exp(1j * math.radians(179.0)), -179.0) + 2.0) < 1e-9


# worst-case picker

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_min_both_orders(order):
    values = {"a": 41.0, "b": 38.5, "c": 45.0}
    assert measure.worst([(name, values[name]) for name in order], "min") == ("b", 38.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_max_both_orders(order):
    values = {"a": 0.2, "b": 1.3}
    assert measure.worst([(name, values[name]) for name in order], "max") == ("b", 1.3)


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0}, "min")
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "min")


# files

def test_read_good_file():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_good.txt"))
    assert list(data) == ["time", "v(out1p)", "v(out1n)"]
    assert data["v(out1n)"][2] == pytest.approx(0.2503)


@pytest.mark.parametrize("name", ["missing.txt", "wrdata_empty.txt", "wrdata_garbled.txt",
                                  "wrdata_short_row.txt", "wrdata_time_back.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


def test_garbled_params_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_params(os.path.join(CASES, "params_garbled.txt"))


def test_command_fails_on_missing_folder(capsys):
    assert measure.main(["receive", os.path.join(CASES, "no_such_folder")]) == 1
    assert "measure error" in capsys.readouterr().err


# receive figures on a synthetic run with a known answer

def write_columns(path, cols):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames set."""
    with open(path, "w") as handle:
        handle.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_run(folder, out_fund, out_third, rf_amplitude, flo=1e9):
    time = np.linspace(0, 200e-9, 20001)
    frf = flo + 10e6

    def columns(outputs, rf):
        cols = {"time": time, "v(rfp)": rf / 2 * np.cos(2 * np.pi * frf * time),
                "v(rfn)": -rf / 2 * np.cos(2 * np.pi * frf * time)}
        for name, (amplitude, phase) in outputs.items():
            wave = amplitude / 2 * np.cos(2 * np.pi * 10e6 * time + phase)
            cols[f"v({name}p)"] = 0.25 + wave
            cols[f"v({name}n)"] = 0.25 - wave
        cols["i(vdd)"] = np.full_like(time, -0.025)
        # each LO source a square wave between 0 and 1.2 V over one sixth of the period,
        # driving 1 mA while high and none while low: 0.2 mW a source
        for k, phase in enumerate(measure.LO_PHASES):
            high = ((time * flo - k / 6) % 1.0) < 1 / 6
            cols[f"v(s{phase})"] = np.where(high, 1.2, 0.0)
            cols[f"i(vlo{phase})"] = np.where(high, -1e-3, 0.0)
        return cols

    for label, outputs, rf in (("fund", out_fund, rf_amplitude), ("third", out_third, rf_amplitude)):
        write_columns(os.path.join(folder, f"receive_{label}.txt"), columns(outputs, rf))
    with open(os.path.join(folder, "receive_params.txt"), "w") as handle:
        handle.write(f"flo = {flo}\nvdd = 1.2\nvsource = 0.00447\n")


KNOWN_FUND = {"out1": (0.2, 0.0), "out2": (0.2, math.pi / 3), "out3": (0.1, 2 * math.pi / 3 + 0.01),
              "xrx.va": (0.3, 0.0), "xrx.vb": (0.3, 1.0), "xrx.vc": (0.3, 2.0)}
KNOWN_THIRD = {"out1": (0.002, 0.0), "out2": (0.0002, 0.0), "out3": (0.0001, 0.0),
               "xrx.va": (0.003, 0.0), "xrx.vb": (0.03, 0.0), "xrx.vc": (0.0003, 0.0)}


def test_receive_known_answer(tmp_path):
    write_run(str(tmp_path), KNOWN_FUND, KNOWN_THIRD, rf_amplitude=0.01)
    figures = measure.receive_figures(str(tmp_path))
    # worst gain is out3: 0.1 / 0.01
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-6)
    # worst HR3 is out1: 0.2 / 0.002
    assert figures["hr3_db"] == pytest.approx(40.0, abs=1e-6)
    # worst first-stage HR3 is vb: 0.3 / 0.03
    assert figures["hr3_stage1_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["phase_err_deg"] == pytest.approx(math.degrees(0.01), abs=1e-6)
    assert figures["power_mw"] == pytest.approx(30.0, rel=1e-9)
    # 10 ps samples resolve each 167 ps pulse to within one sample
    assert figures["lo_power_mw"] == pytest.approx(6 * 1.2 / 6, rel=1e-2)


def test_receive_of_the_generator_variant_reads_its_own_first_stages(tmp_path):
    # quosix_rx one level down, in quosix_rxg, and no LO sources in the bench
    def one_level_down(outputs):
        return {name.replace("xrx.", "xrx.xrx."): value for name, value in outputs.items()}

    write_run(str(tmp_path), one_level_down(KNOWN_FUND), one_level_down(KNOWN_THIRD), rf_amplitude=0.01)
    figures = measure.receive_generator_figures(str(tmp_path))
    assert figures["hr3_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["hr3_stage1_db"] == pytest.approx(20.0, abs=1e-6)
    assert "lo_power_mw" not in figures
    # the reference's names are not in this run
    with pytest.raises(measure.MeasureError):
        measure.receive_figures(str(tmp_path))


def write_blocker_run(folder, drops_db, flo=1e9):
    time = np.linspace(0, 140e-9, 14001)
    for label, drops in (("clean", {name: 0.0 for name in drops_db}), ("blocked", drops_db)):
        cols = {"time": time}
        for name, drop in drops.items():
            wave = 1e-3 * 10 ** (-drop / 20) / 2 * np.cos(2 * np.pi * 10e6 * time)
            # the blocker's residue at 40 MHz, which the fit must not take as tone
            if label == "blocked":
                wave = wave + 10e-3 * np.cos(2 * np.pi * 40e6 * time)
            cols[f"v({name}p)"] = 0.25 + wave
            cols[f"v({name}n)"] = 0.25 - wave
        write_columns(os.path.join(folder, f"blocker_{label}.txt"), cols)
    with open(os.path.join(folder, "blocker_params.txt"), "w") as handle:
        handle.write(f"flo = {flo}\n")


def test_blocker_known_answer(tmp_path):
    write_blocker_run(str(tmp_path), {"out1": 0.1, "out2": 0.7, "out3": 0.3})
    assert measure.blocker_figures(str(tmp_path))["desense_db"] == pytest.approx(0.7, abs=1e-4)


def test_blocker_needs_its_params(tmp_path):
    write_blocker_run(str(tmp_path), {"out1": 0.1, "out2": 0.7, "out3": 0.3})
    os.remove(tmp_path / "blocker_params.txt")
    with pytest.raises(measure.MeasureError):
        measure.blocker_figures(str(tmp_path))


def phases_text(rows):
    lines = ["high = 1.2"]
    for phase, values in rows.items():
        lines.append(phase + " " + " ".join(f"{part:.6e}" for value in values for part in (value.real, value.imag)))
    return "\n".join(lines) + "\n"


def planned_rows(unit, swap=None):
    rows = {phase: tuple(unit * sign for sign in signs) for phase, signs in measure.PHASE_MAP.items()}
    if swap:
        rows[swap[0]], rows[swap[1]] = rows[swap[1]], rows[swap[0]]
    return rows


def test_phase_map_reads_zero_error_on_the_plan(tmp_path):
    unit = complex(3e-3, -1e-3)
    (tmp_path / "phases.txt").write_text(phases_text(planned_rows(unit)))
    figures = measure.phase_map_figures(str(tmp_path))
    assert figures["phase_map_error"] == pytest.approx(0, abs=1e-5)
    assert figures["path_mv"] == pytest.approx(abs(unit) * 1e3)


def test_phase_map_finds_a_mixer_on_the_wrong_phase(tmp_path):
    unit = complex(3e-3, -1e-3)
    rows = planned_rows(unit)
    # mixer b1 on the third phase: lo2p no longer feeds B, lo3p feeds it twice
    rows["vlo2p"] = (unit, 0j, 0j)
    rows["vlo3p"] = (0j, 2 * unit, unit)
    (tmp_path / "phases.txt").write_text(phases_text(rows))
    assert measure.phase_map_figures(str(tmp_path))["phase_map_error"] == pytest.approx(1.0, rel=1e-4)


def test_phase_map_finds_a_reversed_quad(tmp_path):
    unit = complex(3e-3, -1e-3)
    rows = planned_rows(unit)
    rows["vlo1p"] = (unit, 0j, unit)
    (tmp_path / "phases.txt").write_text(phases_text(rows))
    assert measure.phase_map_figures(str(tmp_path))["phase_map_error"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("text", ["", "high = 1.2\nvlo1p 1 2 3\n", "vlo9p 1 0 0 0 0 0\n",
                                  "vlo1p 1 0 0 0 0 x\n"])
def test_phase_map_refuses_garbled_or_missing_runs(tmp_path, text):
    (tmp_path / "phases.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.phase_map_figures(str(tmp_path))
