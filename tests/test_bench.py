import os

import pytest

from quosix import bench, netlist


def test_receiver_text_keeps_a_supplied_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt quosix_core a b\nC0 a b 1f\n.ends\n.SUBCKT quosix_ota a b\n.ends\n")
    text = bench.receiver_text(str(cells))
    assert sorted(bench.defined_subckts(text)) == ["quosix_bb1", "quosix_core", "quosix_ota", "quosix_rx", "quosix_sum"]
    assert text.count(".subckt quosix_core") == 1


def test_receiver_text_adds_the_schematic_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt quosix_lna a b\n.ends\n")
    assert "quosix_core" in bench.defined_subckts(bench.receiver_text(str(cells)))


def core_lines(name):
    with open(os.path.join(os.path.dirname(__file__), "cases", name)) as handle:
        return netlist.logical_lines(handle.read())


def test_extracted_core_is_flat():
    assert bench.core_is_flat(core_lines("core_extracted.sp"))


def test_schematic_core_is_not_flat():
    lines = netlist.logical_lines(".subckt quosix_core a b\nxlna1 a b quosix_lna\n.ends\n")
    assert not bench.core_is_flat(lines)


def test_flat_test_fails_without_a_core():
    lines = netlist.logical_lines(".subckt quosix_ota a b\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        bench.core_is_flat(lines)


def test_transient_fixture_has_six_lo_pulses():
    lines = bench.fixture("lo_run.inc")
    sources = [line.split() for line in lines if line.startswith("vlo")]
    assert [words[0] for words in sources] == ["vlo1p", "vlo2p", "vlo3p", "vlo1n", "vlo2n", "vlo3n"]
    assert all(words[3].startswith("pulse(") for words in sources)


def test_static_fixture_holds_every_phase_low():
    lines = bench.static_fixture()
    sources = [line.split() for line in lines if line.startswith("vlo")]
    assert [words[0] for words in sources] == ["vlo1p", "vlo2p", "vlo3p", "vlo1n", "vlo2n", "vlo3n"]
    assert all(words[3:] == ["dc", "0"] for words in sources)
    assert bench.LO1P_HIGH.startswith("alter @vlo1p[dc]")
