import math
import os

import pytest

from quosix import nf


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_components_sum_parts_and_keep_repeated_names(tmp_path):
    path = write(tmp_path / "run.txt", "\n".join([
        "frequency = 1e9",
        "onoise_rsp = 3e-9",
        "onoise_rsp_thermal = 3e-9",
        "onoise_rsp_1overf = 0",
        "onoise_n.x1.m1.nsg13_lv_nmos_flicker = 0",
        "onoise_n.x1.m1.nsg13_lv_nmos_flicker = 4e-9",
        "onoise_spectrum = 5e-9",
    ]) + "\n")
    total, leaves = nf.components(nf.read_print(path))
    assert total == pytest.approx(25e-18, rel=1e-6, abs=0)
    assert leaves["onoise_rsp_thermal"] == pytest.approx(9e-18, rel=1e-6, abs=0)
    assert "onoise_rsp" not in leaves
    assert leaves["onoise_n.x1.m1.nsg13_lv_nmos_flicker"] == pytest.approx(16e-18, rel=1e-6, abs=0)
    assert nf.group("onoise_rsp_thermal") == "source"


def test_groups():
    assert nf.group("onoise_n.xrx.xcore.xlna1.xrdcp.nr1_body thermal noise") == "lna_return"
    assert nf.group("onoise_n.xrx.xcore.xlna2.xmcgn.nsg13_lv_nmos_idid") == "lna_cg"
    assert nf.group("onoise_n.xrx.xcore.xlna1.xmcsp.nsg13_lv_pmos_idid") == "lna_cs"
    assert nf.group("onoise_n.xrx.xcore.xmx_a1.xp1.nsg13_lv_nmos_idid") == "switches"
    assert nf.group("onoise_rlo1p_thermal") == "other"
    assert nf.BASEBAND.search("onoise_n.xrx.xbb1a.xota.xmip.nsg13_lv_pmos_idid")
    assert not nf.BASEBAND.search("onoise_n.xrx.xcore.xlna1.xrcsp.nr1_body thermal noise")


def test_silent_rppd_is_found():
    leaves = {"onoise_n.xrx.xcore.xlna1.xrdcp.nr1_body thermal noise": 1e-18,
              "onoise_n.xrx.xcore.xlna1.xrdcn.nr1_body thermal noise": 0.0}
    assert nf.silent_resistors(leaves) == ["onoise_n.xrx.xcore.xlna1.xrdcn.nr1_body thermal noise"]
    with pytest.raises(nf.NoiseError):
        nf.silent_resistors({"onoise_rsp_thermal": 1e-18})


@pytest.mark.parametrize("text", ["", "frequency = 1e9\nthis line is garbled\n", "onoise_spectrum = 1e-9x\n"])
def test_garbled_print_fails(tmp_path, text):
    with pytest.raises(nf.NoiseError):
        nf.read_print(write(tmp_path / "bad.txt", text))


def test_missing_print_fails(tmp_path):
    with pytest.raises(nf.NoiseError):
        nf.read_print(os.path.join(str(tmp_path), "none.txt"))


def test_repeated_single_value_fails():
    with pytest.raises(nf.NoiseError):
        nf.single([("zre", 1.0), ("zre", 2.0)], "zre")


def test_run_at_wrong_frequency_fails():
    pairs = [("frequency", 5.004e9), ("onoise_spectrum", 1e-9)]
    assert nf.at_frequency(pairs, 5.004e9, "run") is pairs
    with pytest.raises(nf.NoiseError):
        nf.at_frequency(pairs, 1.004e9, "run")


def extracted_core():
    path = os.path.join(os.path.dirname(__file__), "cases", "core_extracted.sp")
    with open(path) as handle:
        return nf.netlist.logical_lines(handle.read())


def test_flat_core_devices_are_told_by_their_nets():
    devices = nf.flat_core(extracted_core())
    assert {name: label for name, (label, _) in devices.items()} == {
        "x0": "lna_cg", "x1": "lna_cg", "x2": "lna_return", "x3": "lna_cs", "x4": "lna_cs",
        "x5": "lna_other", "x6": "lna_other", "x7": "switches", "x8": "lna_other",
        "c0": "lna_other", "c1": "lna_other"}
    assert nf.group("onoise_n.xrx.xcore.x2.nr1_body thermal noise", devices) == "lna_return"
    assert nf.group("onoise_n.xrx.xcore.x7.nsg13_lv_nmos_idid", devices) == "switches"
    assert nf.group("onoise_n.xrx.xbb1a.xota.xmip.nsg13_lv_pmos_idid", devices) == "other"


def test_schematic_core_has_no_flat_map():
    lines = nf.netlist.logical_lines(".subckt quosix_core a b\nxlna1 a b quosix_lna\n.ends\n")
    assert nf.flat_core(lines) is None


def test_silent_rppd_is_found_in_a_flat_core():
    devices = nf.flat_core(extracted_core())
    leaves = {"onoise_n.xrx.xcore.x2.nr1_body thermal noise": 1e-18,
              "onoise_n.xrx.xcore.x5.nr1_body thermal noise": 0.0,
              "onoise_n.xrx.xbb1a.xrfp.nr1_body thermal noise": 0.0}
    assert nf.silent_resistors(leaves, devices) == ["onoise_n.xrx.xcore.x5.nr1_body thermal noise"]


def pad_figure_db(folder, temp):
    """The noise figure of the matched 3 dB pad case at temp (C), with its deck written as the
    nf bench writes its own."""
    header = write(folder / "header.spice", f".temp {temp}\n.param vdd=1.2\n")
    with open(os.path.join(os.path.dirname(__file__), "cases", "nf_pad.cir")) as handle:
        circuit = handle.read().splitlines()
    control = [".control", "noise v(outp, outn) vsp lin 1 1e6 1e6 1", "print all > pad.txt", ".endc", ".end"]
    nf.bench.run_ngspice(str(folder), "pad", nf.noise_deck("3 dB pad", header, circuit) + control)
    path = str(folder / "pad.txt")
    total, leaves = nf.components(nf.at_frequency(nf.read_print(path), 1e6, path))
    return 10 * math.log10(total / nf.source_part(leaves))


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_matched_pad_refers_to_a_source_at_290_k(tmp_path, temp):
    # F = 1 + (L - 1) T / T0 for a matched pad of loss L at T into a noiseless load
    expected = 10 * math.log10(1 + (temp + 273.15) / 290)
    assert pad_figure_db(tmp_path, temp) == pytest.approx(expected, abs=0.005)


def test_only_the_top_level_source_moves():
    lines = [".subckt inner a b", "rsp a b 50", ".ends", "rsp sp inp 50", "rsn sn inn 50", "r1p inp 0 10"]
    moved = nf.source_at_t0(lines, 85.0)
    assert moved[1] == "rsp a b 50"
    assert moved[3:] == ["rsp sp inp 50 dtemp=-68.15", "rsn sn inn 50 dtemp=-68.15", "r1p inp 0 10"]
    with pytest.raises(nf.NoiseError):
        nf.source_at_t0(lines[:4], 85.0)


@pytest.mark.parametrize("text", [".param vdd=1.2\n", ".temp 27\n.temp 85\n", ".temp hot\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    with pytest.raises(nf.NoiseError):
        nf.corner_temperature(write(tmp_path / "header.spice", text))
