import pytest

from quosix import extracted, netlist, oppoint
from quosix.bench import BenchError

# A receiver in miniature: one LNA device pair in a flat core as the extraction leaves it,
# one mixer switch, one OTA and one bias device, and an LO driver.
RECEIVER = """
.subckt quosix_core vdd vss rfp g1p l1p bap ibcs
xlna1_xmcgp1 l1p cg rfp vss sg13_lv_nmos w=40u l=0.13u
xlna1_xmcgp2 l1p cg rfp vss sg13_lv_nmos w=40u l=0.13u
xlna2_xmcgp l2p cg rfp vss sg13_lv_nmos w=80u l=0.13u
xlna1_xmcgn l1n cg rfn vss sg13_lv_nmos w=80u l=0.13u
xlna2_xmcgn l2n cg rfn vss sg13_lv_nmos w=80u l=0.13u
xmcsbias ibcs ibcs vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2
xmx_a1_xp1 l1p g1p bap vss sg13_lv_nmos w=56u l=0.13u
X9 a b vss rppd w=0.5u l=38u
.ends
.subckt quosix_ota vdd vss inp outp
xmip outp inp vdd vdd sg13_lv_pmos w=480u l=0.2u
.ends
.subckt quosix_bb1 vdd vss inp outp
xota vdd vss inp outp quosix_ota
.ends
.subckt quosix_lodrv vdd vss in out
xmn out in vss vss sg13_lv_nmos w=68u l=0.13u
.ends
.subckt quosix_bias vdd vss iref
xmn0 iref iref vss vss sg13_lv_nmos w=2.5u l=1u ng=4
.ends
.subckt quosix_rx vdd vss rfp lo1p iref
xbias vdd vss iref quosix_bias
xdrv1p vdd vss lo1p g1p quosix_lodrv
xcore vdd vss rfp g1p l1p bap ibcs quosix_core
xbb1a vdd vss bap va quosix_bb1
.ends
"""


def test_judged_devices_leave_out_switches_and_drivers():
    devices = oppoint.judged_devices(RECEIVER)
    assert devices["xrx.xcore.xlna1_xmcgp1"] == ("lna", "n.xrx.xcore.xlna1_xmcgp1.nsg13_lv_nmos")
    assert devices["xrx.xbb1a.xota.xmip"] == ("ota", "n.xrx.xbb1a.xota.xmip.nsg13_lv_pmos")
    assert devices["xrx.xbias.xmn0"][0] == "bias"
    assert devices["xrx.xcore.xmcsbias"][0] == "lna"
    assert not any("xmx_" in name or "xdrv" in name for name in devices)
    assert len(devices) == 8


def test_core_device_without_a_schematic_name_fails():
    with pytest.raises(BenchError, match="no schematic name"):
        oppoint.judged_devices(RECEIVER.replace("xmcsbias ibcs", "X12 ibcs"))


def printed(devices, values):
    lines = []
    for name, (_, device) in devices.items():
        for parameter in oppoint.PARAMETERS:
            lines.append(f"@{device}[{parameter}] = {values(name)[parameter]:.6e}")
    return "\n".join(lines) + "\n"


def test_figures_name_the_worst_device_and_the_cg_error(tmp_path):
    devices = oppoint.judged_devices(RECEIVER)

    def values(name):
        vsat = 0.012 if name.endswith("xmip") else 0.3
        # LNA 1's CG device in two stripe groups whose currents add
        ids = {"xlna1_xmcgp1": 190e-6, "xlna1_xmcgp2": 190e-6, "xlna2_xmcgn": 430e-6}.get(name.split(".")[-1], 400e-6)
        return {"vsat": vsat, "vds": 0.2, "vdss": 0.2 - vsat, "ids": ids}

    path = tmp_path / "op_devices.txt"
    path.write_text(printed(devices, values))
    result, notes = oppoint.figures(devices, oppoint.read_devices(str(path), devices))
    assert result["margin_v"] == pytest.approx(0.012, rel=1e-9, abs=0)
    assert result["margin_ota_v"] == pytest.approx(0.012, rel=1e-9, abs=0)
    assert result["margin_lna_v"] == pytest.approx(0.3, rel=1e-9, abs=0)
    assert result["cg_error_pct"] == pytest.approx(7.5, rel=1e-6)
    assert result["cg_min_ua"] == pytest.approx(380, rel=1e-6)
    assert "smallest margin: xrx.xbb1a.xota.xmip" in notes


def test_a_missing_device_in_the_printout_fails(tmp_path):
    devices = oppoint.judged_devices(RECEIVER)
    text = printed(devices, lambda name: {"vsat": 0.1, "vds": 0.2, "vdss": 0.1, "ids": 4e-4})
    path = tmp_path / "op_devices.txt"
    path.write_text("\n".join(line for line in text.split("\n") if "xmip" not in line))
    with pytest.raises(BenchError, match="xmip"):
        oppoint.read_devices(str(path), devices)


def test_control_prints_every_parameter_of_every_device():
    devices = oppoint.judged_devices(RECEIVER)
    lines = oppoint.control(devices)
    prints = [line for line in lines if line.startswith("print ")]
    assert len(prints) == len(devices) * len(oppoint.PARAMETERS)
    assert prints[0].endswith("> op_devices.txt") and all(line.endswith(">> op_devices.txt") for line in prints[1:])


SCHEMATIC = """
.subckt quosix_core vdd vss rfp rfn l1p ibfd
xlna1 vdd vss rfp l1p ibfd quosix_lna
xfda ibfd ibfd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xfdb ibfd ibfd vdd vdd sg13_lv_pmos w=40u l=2u ng=4
.ends
.subckt quosix_lna vdd vss rfp outp fdbias
xmcgp1 drainp cgp rfp vss sg13_lv_nmos w=40u l=0.13u ng=4 ; comment
xmcgp2 drainp cgp rfp vss sg13_lv_nmos w=40u l=0.13u ng=4
xmfeed vcg fdbias vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xcap drainp cgp cap_cmim w=7u l=7u
.ends
"""


def test_leaf_devices_name_inner_nets_as_the_extraction_does():
    devices = netlist.leaf_devices(netlist.logical_lines(SCHEMATIC), "quosix_core")
    found = {"_".join(path): (model, nodes) for path, model, nodes, _ in devices}
    assert found["xlna1_xmcgp1"] == ("sg13_lv_nmos", ["xlna1_drainp", "xlna1_cgp", "rfp", "vss"])
    assert found["xlna1_xmfeed"] == ("sg13_lv_pmos", ["xlna1_vcg", "ibfd", "vdd", "vdd"])
    assert found["xlna1_xcap"][0] == "cap_cmim"


def test_extracted_devices_take_schematic_names():
    names = extracted.schematic_names(SCHEMATIC)
    magic = "\n".join([
        ".subckt quosix_core vdd vss rfp rfn l1p ibfd",
        "X3 xlna1_drainp xlna1_cgp rfp vss sg13_lv_nmos w=8e-05 ng=8 ad=4e-12 l=0.13u",
        "X7 vdd ibfd xlna1_vcg vdd sg13_lv_pmos w=4e-05 ng=4 l=2u",
        "X8 other xlna1_cgp rfp vss sg13_lv_nmos w=1e-05 ng=1 l=0.13u",
        "X9 a b cap_cmim w=7u l=7u",
        ".ends"])
    lines = extracted.rename(magic, names).split("\n")
    # a transistor that the schematic writes as two stripe groups is written as both, each
    # with half the width, fingers and junction area
    assert lines[1] == "xlna1_xmcgp1 xlna1_drainp xlna1_cgp rfp vss sg13_lv_nmos w=4e-05 ng=4 ad=2e-12 l=0.13u"
    assert lines[2].startswith("xlna1_xmcgp2 xlna1_drainp ")
    # a single device takes its name whichever way its channel is turned
    assert lines[3].startswith("xlna1_xmfeed vdd ibfd xlna1_vcg ")
    # a device that no schematic device matches keeps its name
    assert lines[4].startswith("X8 ") and lines[5].startswith("X9 ")


def test_groups_that_do_not_split_the_fingers_fail():
    names = extracted.schematic_names(SCHEMATIC)
    with pytest.raises(extracted.ExtractedError, match="do not split"):
        extracted.rename("X3 xlna1_drainp xlna1_cgp rfp vss sg13_lv_nmos w=8e-05 ng=7 l=0.13u", names)
