from quosix import bench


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
