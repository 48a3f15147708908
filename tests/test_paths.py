import numpy as np
import pytest

from quosix import model, paths
from quosix.bench import BenchError

FLO = 1.5e9
PERIOD = 1 / FLO


def flat_core(swap=None):
    """A flat core as the extraction writes it: the 24 switches of the phase map, an LNA
    device and a capacitor. swap: (gate, LNA net) of a switch sent to the wrong stage."""
    lines = [".subckt quosix_core vdd vss rfp rfn g1p g2p g3p g1n g2n g3n bap ban bbp bbn bcp bcn "
             "ref025 ref06 ibcs ibfd",
             "X0 xlna1_drainp xlna1_cgp rfp vss sg13_lv_nmos w=80u l=0.13u ng=8"]
    number = 1
    for lna in (0, 1):
        for k, (stage, sign) in enumerate(model.PATH_MAP[lna]):
            for side, other in (("p", "n"), ("n", "p")):
                port_side = side if sign > 0 else other
                stage_used = "a" if (paths.PHASES[k], f"l{lna + 1}{side}") == swap and stage != "a" else stage
                if (paths.PHASES[k], f"l{lna + 1}{side}") == swap and stage == "a":
                    stage_used = "b"
                # the extraction writes either side first
                ends = [f"l{lna + 1}{side}", f"b{stage_used}{port_side}"][::(1 if number % 2 else -1)]
                lines.append(f"X{number} {ends[0]} {paths.PHASES[k]} {ends[1]} vss sg13_lv_nmos w=5.6e-05 ng=8 "
                             f"l=0.13u pre_layout=0")
                number += 1
    lines += ["C0 g1p vss 20.5f", ".ends"]
    return "\n".join(lines)


def test_every_switch_gets_its_own_ammeter():
    text, found = paths.ammeter_core(flat_core())
    assert len(found) == 24
    sources = [line for line in text.split("\n") if line.startswith("vsw_")]
    assert len(sources) == 24
    assert "vsw_g2p_l1p sw_g2p_l1p bbp 0" in sources
    # the switch now ends on the ammeter's node, and nothing else moved
    assert any(line.startswith("X") and " sw_g2p_l1p " in f" {line} " for line in text.split("\n"))
    assert "X0 xlna1_drainp xlna1_cgp rfp vss" in text


def test_a_switch_on_the_wrong_stage_fails():
    with pytest.raises(BenchError, match="not stage"):
        paths.ammeter_core(flat_core(swap=("g2p", "l1p")))


def test_a_schematic_core_fails():
    text = ".subckt quosix_core a b\nxmx_a1 l1p l1n bap ban g1p g1n vss quosix_mixer\n.ends\n"
    with pytest.raises(BenchError, match="extracted core"):
        paths.ammeter_core(text)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert paths.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert paths.crossings(time, value, 0.25, False) == pytest.approx([2.75])


def runs_for(share, weight, gain):
    """Conversions of every path as drawn and with lo2p's end or start moved, made by the
    window rule."""
    rng = np.random.default_rng(5)
    on = np.arange(6) * PERIOD / 6 + 40e-12
    off = on + PERIOD / 6 - 20e-12
    admittance = {n: 0.02 * model.path_signs() * np.exp(1j * rng.uniform(-0.3, 0.3, (2, 6))) for n in (1, 3)}
    previous_reference = np.roll(off, 1)
    previous_reference[0] -= PERIOD
    start_reference = paths.PRIOR_SHARE * previous_reference + (1 - paths.PRIOR_SHARE) * on

    def conversions(on_now, off_now):
        previous = np.roll(off_now, 1)
        previous[0] -= PERIOD
        start = start_reference + share * (previous - previous_reference) + weight * (on_now - on)
        end = off + gain * (off_now - off)
        return {n: admittance[n] * paths.window_coefficient(n, start, end, PERIOD) for n in (1, 3)}

    runs = []
    for move_on, move_off in ((0.0, 5.9e-12), (4.8e-12, -1.1e-12)):
        moved_on, moved_off = on.copy(), off.copy()
        moved_on[1] += move_on
        moved_off[1] += move_off
        runs.append((moved_on, moved_off, conversions(moved_on, moved_off)))
    return (on, off, conversions(on, off)), runs


def test_fit_recovers_share_weight_and_gain_at_both_harmonics():
    drawn, moved = runs_for(share=0.78, weight=0.35, gain=0.85)
    for n in (1, 3):
        found = paths.fit(drawn, moved, FLO, n)
        assert found["share"] == pytest.approx(0.78, abs=1e-6)
        assert found["weight"] == pytest.approx(0.35, abs=1e-6)
        assert found["gain"] == pytest.approx(0.85, abs=1e-6)
        assert found["residual"] < 1e-6


def test_fit_reads_the_handover_rule():
    drawn, moved = runs_for(share=1.0, weight=0.0, gain=1.0)
    found = paths.fit(drawn, moved, FLO, 3)
    assert found["share"] == pytest.approx(1.0, abs=1e-6)
    assert found["weight"] == pytest.approx(0.0, abs=1e-6)
    assert found["gain"] == pytest.approx(1.0, abs=1e-6)


def test_admittances_are_taken_at_the_deck_frequency():
    from quosix import blocks
    fund = np.arange(2 * 6 * len(blocks.FREQUENCIES)).reshape(2, 6, -1).astype(complex)
    third = -fund
    found = paths.at_frequency((fund, third), blocks.FREQUENCIES[-1])
    assert found.shape == (2, 2, 6)
    assert np.array_equal(found[0], fund[..., -1]) and np.array_equal(found[1], -fund[..., -1])
    with pytest.raises(BenchError, match="not one of"):
        paths.at_frequency((fund, third), 1.2e9)


def test_pulse_instants_take_the_pulse_that_starts_in_the_period():
    time = np.linspace(0.0, 10.0, 1001)
    # pulses high over [1, 2] and [6, 7]
    voltage = (((time >= 1) & (time <= 2)) | ((time >= 6) & (time <= 7))).astype(float)
    on, off = paths.pulse_instants(time, voltage, 0.5, 5.0, 5.0, "gate")
    assert on == pytest.approx(5.995, abs=1e-9) and off == pytest.approx(7.005, abs=1e-9)
    with pytest.raises(BenchError, match="no single pulse"):
        paths.pulse_instants(time, voltage, 0.5, 7.5, 1.0, "gate")
