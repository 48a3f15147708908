import os

import pytest

from quosix import extracted

CASE = os.path.join(os.path.dirname(__file__), "cases", "magic_stripes.spice")


def merged_lines():
    with open(CASE) as handle:
        return extracted.merge(handle.read()).split("\n")


def test_stripes_of_one_transistor_merge_with_areas_on_their_nodes():
    lines = merged_lines()
    first = [line for line in lines if line.startswith("X0 ")]
    assert len(first) == 1
    words = dict(word.split("=") for word in first[0].split() if "=" in word)
    assert first[0].split()[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert extracted.number(words["w"]) == pytest.approx(14e-6)
    assert words["ng"] == "2"
    # X1 is turned: its source area lies on a, so a carries 2p + 2p
    assert extracted.number(words["ad"]) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert extracted.number(words["as"]) == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert extracted.number(words["pd"]) == pytest.approx(12e-6)
    assert extracted.number(words["ps"]) == pytest.approx(6e-6)
    assert words["l"] == "0.13u" and words["pre_layout"] == "0"


def test_other_length_stays_apart_and_dummy_goes():
    lines = merged_lines()
    assert not any(line.startswith("X1 ") for line in lines)
    assert any(line.startswith("X2 ") and "l=0.26u" in line for line in lines)
    assert not any(line.startswith("X3 ") for line in lines)
    assert "X4 a b vss rppd l=38u w=0.5u b=0" in lines
    assert "Cw0 a g 1.5e-15" in lines


@pytest.mark.parametrize("text", ["7u", "1.5e-15", "2meg", "0.65194n"])
def test_number_reads_spice_suffixes(text):
    assert extracted.number(text) > 0


def test_garbled_width_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.merge("X0 a g b vss sg13_lv_nmos w=7x l=0.13u\n")


def test_netlist_without_mos_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.merge("* nothing\nC0 a b 1f\n")


def test_main_refuses_a_file_without_subckt(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text("X0 a g b vss sg13_lv_nmos w=7u l=0.13u\n")
    assert extracted.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
