import math
import os

import numpy as np
import pytest

from quosix import bench, blocks, model, modelbench
from quosix.bench import BenchError
from quosix.model import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")
G = 0.02          # path admittance, A/V
Z = -1000.0       # BB1 transimpedance, ohm


def ideal_blocks(flo=(1e9,), lna2_sign=1.0):
    signs = model.path_signs()
    signs[1] *= lna2_sign
    y = np.repeat((G * signs)[:, :, None], len(flo), axis=2).astype(complex)
    zeros = np.zeros((2, 2, len(flo)))
    return model.Blocks(d_on=np.zeros(2), d_off=np.zeros(2), edge_cov=np.zeros((4, 4)), flo=np.array(flo),
                        y_fund=y, y_third=y.copy(), lna_sigma=zeros, path_sigma=zeros.copy(), z=Z,
                        z_sigma=np.zeros(2), weights=np.array([0.5, 0.5], dtype=complex),
                        weight_sigma=np.zeros((2, 2)))


def ideal_windows(period, d_on=None, d_off=None):
    d_on = np.zeros((2, 6)) if d_on is None else d_on
    d_off = np.zeros((2, 6)) if d_off is None else d_off
    on, off = model.instants(d_on, d_off, period)
    return model.windows(on, off, period)


def test_ideal_coefficient_is_the_one_third_duty_lo():
    assert model.ideal_coefficient(1) == pytest.approx(4 / math.pi * math.sin(math.pi / 3))
    assert model.ideal_coefficient(1) / 2 == pytest.approx(0.5513, abs=1e-4)
    assert model.ideal_coefficient(3) == pytest.approx(0.0, abs=1e-15)
    assert model.ideal_coefficient(2) == 0.0
    for k in (5, 7, 11, 13):
        assert abs(model.ideal_coefficient(k) / model.ideal_coefficient(1)) == pytest.approx(1 / k)


def test_ideal_stage_has_no_third_harmonic():
    period = 1e-9
    start, end = ideal_windows(period)
    y = G * model.path_signs()
    fund = model.stage_currents(y, start, end, period, 1)
    third = model.stage_currents(y, start, end, period, 3)
    assert np.all(abs(third) < 1e-12 * abs(fund))


def test_fundamental_matches_its_closed_form():
    period = 1e-9
    start, end = ideal_windows(period)
    fund = model.stage_currents(G * model.path_signs(), start, end, period, 1)
    # one-third duty in each half period: half the fundamental of b_1, sqrt(3)/pi = 0.551
    assert abs(fund) == pytest.approx(np.full(3, G * math.sqrt(3) / math.pi))
    # stage B lags stage A by 60 degrees and C by 120 degrees (conjugate coefficients)
    assert np.degrees(np.angle(fund[1] / fund[0])) == pytest.approx(60)
    assert np.degrees(np.angle(fund[2] / fund[0])) == pytest.approx(120)
    # each summing output takes two stages 120 or 60 degrees apart with weights 1/2
    gain = model.nominal(ideal_blocks())["gain"][0]
    expected = 20 * math.log10(G * math.sqrt(3) / math.pi * abs(Z) * math.sqrt(3) / 2)
    assert gain == pytest.approx(np.full(3, expected))


def test_flipping_one_lna_on_one_mixer_ruins_the_rejection():
    # a reversed row of the phase map: mixer b1 turns LNA 1's polarity into stage B
    good = model.nominal(ideal_blocks())
    flipped = ideal_blocks()
    for y in (flipped.y_fund, flipped.y_third):
        y[0, 1] *= -1
        y[0, 4] *= -1
    flipped = model.nominal(flipped)
    assert np.min(good["hr3"]) > 200
    assert np.min(flipped["hr3"]) < 20
    assert np.min(flipped["hr3_stage1"]) < 20


def test_flipping_a_whole_lna_is_left_to_the_summing_stage():
    # Both LNAs feed every stage, so reversing all of LNA 2 leaves each stage the
    # difference of the two LNAs, whose third harmonic the summing stage cancels as it
    # cancels any LNA gain mismatch; the first stage shows it.
    flipped = model.nominal(ideal_blocks(lna2_sign=-1.0))
    assert np.min(flipped["hr3_stage1"]) < 20
    assert np.min(flipped["hr3"]) > 200


def test_window_runs_from_the_previous_turn_off_in_a_gap():
    period = 1e-9
    d_off = np.full((2, 6), -5e-12)      # every switch opens 5 ps early: 5 ps gaps
    start, end = ideal_windows(period, d_off=d_off)
    later_on = np.zeros((2, 6))
    later_on[0, 2] = 3e-12               # a turn-on moved inside the gap changes nothing
    moved = ideal_windows(period, d_on=later_on, d_off=d_off)
    assert np.allclose(moved[0], start) and np.allclose(moved[1], end)
    later_off = d_off.copy()
    later_off[0, 1] += 2e-12             # a turn-off moves the boundary with it
    moved = ideal_windows(period, d_off=later_off)
    assert moved[1][0, 1] == pytest.approx(end[0, 1] + 2e-12, rel=1e-6, abs=0)
    assert moved[0][0, 2] == pytest.approx(start[0, 2] + 2e-12, rel=1e-6, abs=0)


def test_window_boundary_sits_in_the_middle_of_an_overlap():
    period = 1e-9
    d_on = np.full((2, 6), -4e-12)       # each switch closes 4 ps before the previous opens
    start, end = ideal_windows(period, d_on=d_on)
    ideal_start = np.arange(6) * period / 6
    assert np.allclose(start, ideal_start - 2e-12)


def test_windows_out_of_order_fail():
    period = 1e-9
    d_off = np.zeros((2, 6))
    d_off[0, 3] = -0.3e-9                # turns off before it turns on
    d_on = np.zeros((2, 6))
    d_on[0, 4] = -0.35e-9
    with pytest.raises(ModelError, match="out of order"):
        ideal_windows(period, d_on=d_on, d_off=d_off)


def test_one_late_boundary_gives_the_plans_figures():
    # the plan: one boundary 1 ps late gives about 50 dB at 1.5 GHz, 5 ps about 36 dB
    for late, expected in ((1e-12, 50), (5e-12, 36)):
        found = ideal_blocks(flo=(1.5e9,))
        d_off = np.full((2, 6), -5e-12)    # gaps of 5 ps, so turn-offs set the windows
        d_off[:, 1] += late                # phase lo2p: one driver, both its paths
        period = 1 / 1.5e9
        on, off = model.instants(np.zeros((2, 6)), d_off, period)
        start, end = model.windows(on, off, period)
        fund = model.stage_currents(found.y_fund[..., 0], start, end, period, 1)
        third = model.stage_currents(found.y_third[..., 0], start, end, period, 3)
        weights = np.full((3, 2), 0.5)
        hr3 = 20 * np.log10(abs(model.outputs(fund, weights)) / abs(model.outputs(third, weights)))
        assert np.min(hr3) == pytest.approx(expected, abs=1.5)


def test_worst_picker_does_not_depend_on_order():
    rng = np.random.default_rng(3)
    hr3 = rng.normal(50, 3, size=(200, 4, 3))
    assert np.array_equal(model.worst_output(hr3), model.worst_output(hr3[..., ::-1]))
    flo = np.array([0.5e9, 0.75e9, 1e9, 1.5e9])
    figures = {"hr3": hr3, "hr3_stage1": hr3, "gain": hr3}
    shuffled = {name: value[rng.permutation(200)][..., [2, 0, 1]] for name, value in figures.items()}
    assert model.percentile_figures(figures, flo)[0] == model.percentile_figures(shuffled, flo)[0]


def test_population_with_no_mismatch_is_the_nominal_receiver():
    found = ideal_blocks(flo=(0.5e9, 1.5e9))
    drawn = model.population(found, samples=20, seed=1)
    typical = model.nominal(found)
    assert np.allclose(drawn["gain"], typical["gain"][None])


def test_population_is_reproducible_and_timing_sets_the_percentile():
    found = ideal_blocks(flo=(0.5e9, 1.5e9))
    sigma = 0.3e-12
    found.edge_cov = np.diag([sigma ** 2] * 4)
    first = model.population(found, samples=300, seed=7)
    again = model.population(found, samples=300, seed=7)
    assert np.array_equal(first["hr3"], again["hr3"])
    summary, low, _ = model.percentile_figures(first, found.flo)
    # higher LO frequency, larger phase error per ps: the worst frequency is 1.5 GHz
    assert summary["hr3_p1_flo_ghz"] == pytest.approx(1.5)
    assert low[0] > low[1]


def test_fit_paths_recovers_the_lna_and_path_sigmas():
    rng = np.random.default_rng(11)
    copies, lna_sigma, path_sigma = 4000, 0.02, 0.003
    lna = rng.normal(0, lna_sigma, size=(copies, 2, 1, 1))
    common = rng.normal(0, 0.05, size=(copies, 1, 1, 1))     # common to both LNAs: scales only
    path = rng.normal(0, path_sigma, size=(copies, 2, 6, 1))
    gains = G * model.path_signs()[None, :, :, None] * np.exp(lna + common + path)
    nominal, lna_fit, path_fit, lna_rho, path_rho = modelbench.fit_paths(gains)
    assert lna_fit[0, 0] == pytest.approx(lna_sigma, rel=0.05)
    assert path_fit[0, 0] == pytest.approx(path_sigma, rel=0.05)
    assert lna_fit[1, 0] == pytest.approx(0, abs=1e-9)


def test_fit_paths_keeps_the_correlation_of_gain_and_phase():
    # a switch's resistance scales and turns its path's current together: one draw sets both
    rng = np.random.default_rng(12)
    copies, path_sigma = 4000, 0.003
    draws = rng.normal(0, path_sigma, size=(copies, 2, 6, 1))
    turn = rng.normal(0, 0.0005, size=(copies, 2, 6, 1))
    gains = G * model.path_signs()[None, :, :, None] * np.exp(draws * (1 - 1j) + 1j * turn)
    _, _, path_fit, _, path_rho = modelbench.fit_paths(gains)
    assert path_fit[1, 0] == pytest.approx(np.hypot(path_sigma, 0.0005), rel=0.05)
    assert path_rho[0] == pytest.approx(-path_sigma / np.hypot(path_sigma, 0.0005), abs=0.03)
    # the model then draws the two parts with that correlation
    normal = rng.standard_normal((20000, 2))
    error = model.relative_error(normal, path_fit[:, 0], path_rho[0])
    drawn = np.corrcoef(np.log(abs(error)), np.angle(error))[0, 1]
    assert drawn == pytest.approx(path_rho[0], abs=0.03)


def test_fit_edges_keeps_the_shared_driver():
    edges = blocks.read_edges(os.path.join(CASES, "edges_good.txt"), copies=2)
    assert edges.shape == (2, 2, 2)
    # path 0 of copy 0 is the mean of switches 0 and 1
    assert edges[0, 0] == pytest.approx([8.1e-11, 7.1e-11])
    d_on, d_off, cov = modelbench.fit_edges(edges)
    assert cov.shape == (4, 4)
    # both paths of a driver take the mean over all paths
    assert d_off == pytest.approx([(7.1e-11 + 7.5e-11 + 2 * 6e-11) / 4] * 2, rel=1e-6, abs=0)


def test_garbled_simulator_output_fails_clearly():
    with pytest.raises(BenchError, match="not a number"):
        blocks.read_complex(os.path.join(CASES, "ac_garbled.txt"))
    with pytest.raises(BenchError, match="re/im pairs"):
        blocks.read_complex(os.path.join(CASES, "ac_unpaired.txt"))
    with pytest.raises(BenchError, match="unparsed line"):
        blocks.read_edges(os.path.join(CASES, "edges_garbled.txt"))
    with pytest.raises(BenchError, match="unparsed line"):
        bench.nodesets(os.path.join(CASES, "op_garbled.txt"))
    with pytest.raises(BenchError, match="no such file"):
        blocks.read_complex(os.path.join(CASES, "no_such_file.txt"))
    with pytest.raises(BenchError, match="expected 3"):
        blocks.read_edges(os.path.join(CASES, "edges_good.txt"), copies=3)


def test_nodesets_keep_node_voltages_only():
    lines = bench.nodesets(os.path.join(CASES, "op_print.txt"))
    assert lines == [".nodeset v(ban_0)=2.4927051685e-01", ".nodeset v(xcore_0.l1p)=6.0012000000e-01"]


def test_mismatch_header_swaps_in_the_kits_mismatch_sections(tmp_path):
    libraries = {"cornerMOSlv.lib": "mos_tt", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ"}
    lines = ["* tt"]
    for name, section in libraries.items():
        (tmp_path / name).write_text(f".LIB {section}\n.ENDL\n.LIB {section}_mismatch\n.ENDL\n")
        lines.append(f".lib {tmp_path / name} {section}")
    lines.append(".param vdd=1.2")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    drawn = open(blocks.mismatch_header(str(header), str(tmp_path))).read()
    for name, section in libraries.items():
        assert f"{name} {section}_mismatch" in drawn
    # a kit without the mismatch section fails, and so does a header without the section
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.ENDL\n")
    with pytest.raises(BenchError, match="no section cap_typ_mismatch"):
        blocks.mismatch_header(str(header), str(tmp_path))
    header.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(BenchError, match="no plain section"):
        blocks.mismatch_header(str(header), str(tmp_path))


def test_percentile_bounds_hold_the_percentile():
    rng = np.random.default_rng(5)
    values = rng.normal(0, 1, size=1000)
    low, high = model.percentile_bounds(values, 1.0)
    assert low < np.percentile(values, 1.0) < high
    # the true 1st percentile of a unit normal, -2.326, lies within the bounds
    assert low < -2.326 < high


def test_noise_factors_add_and_a_missing_source_fails():
    assert model.noise_figure_db({"front": 3.2, "baseband": 0.43}) == pytest.approx(10 * math.log10(3.63))
    with pytest.raises(ModelError, match="below 1"):
        model.noise_factor({"baseband": 0.43})


def test_frequency_index_finds_only_the_models_frequencies():
    found = ideal_blocks(flo=(0.5e9, 1e9, 1.5e9))
    assert model.frequency_index(found, 1e9) == 1
    with pytest.raises(ModelError, match="not one of the model's frequencies"):
        model.frequency_index(found, 1.2e9)


def test_bb1_input_lowers_the_gain_as_the_translated_impedance_says():
    # ideal windows and equal LNAs: the loading acts along the signal's own pattern, where
    # each stage's current meets 24 |c|^2 z_in = (6 / pi^2) z_in in series with its loop
    z_in, loop = 90 + 10j, 150 - 240j
    found = ideal_blocks()
    found.z_in = z_in
    found.z_loop = np.array([[[loop], [loop]], [[1e15], [1e15]]])
    loaded = model.nominal(found)
    plain = model.nominal(ideal_blocks())
    expected = plain["gain"] - 20 * math.log10(abs(1 + 6 / math.pi ** 2 * z_in / loop))
    assert loaded["gain"] == pytest.approx(expected, abs=1e-9)
    assert np.min(loaded["hr3"]) > 200


def test_bb1_input_at_three_flo_acts_on_the_first_stage_alone():
    # a whole LNA reversed leaves each stage the pattern (1, -1, 1), which the loading at
    # 3 fLO lowers, while the summing stage cancels it whatever it is
    found = ideal_blocks(lna2_sign=-1.0)
    plain = model.nominal(found)
    found.z_in = 100.0
    found.z_loop = np.array([[[1e15], [1e15]], [[50.0], [50.0]]])
    loaded = model.nominal(found)
    assert np.all(loaded["hr3_stage1"] > plain["hr3_stage1"] + 1)
    assert np.min(loaded["hr3"]) > 200
    assert loaded["gain"] == pytest.approx(plain["gain"], abs=1e-9)


def test_static_path_error_scales_its_own_path_alone():
    period = 1e-9
    start, end = ideal_windows(period)
    y = G * model.path_signs()
    error = np.zeros((2, 6), dtype=complex)
    error[0, 1] = 0.01 - 0.02j
    split = model.stage_currents(y, start, end, period, 3, error, model.STATIC)
    scaled = model.stage_currents(y * (1 + error), start, end, period, 3)
    assert np.allclose(split, scaled, rtol=0, atol=1e-15)


def test_passed_path_error_lands_on_the_next_path_of_its_lna():
    # the last phase's path hands its part to the first phase's path of the same LNA
    period = 1e-9
    start, end = ideal_windows(period)
    y = G * model.path_signs()
    error = np.zeros((2, 6), dtype=complex)
    error[1, 5] = 0.01
    plain = model.stage_currents(y, start, end, period, 1)
    passed = model.stage_currents(y, start, end, period, 1, error, (0.0, 1.0))
    moved = y[1, 5] * np.conj(model.coefficient(1, start, end, period))[1, 5] * 0.01
    stage_of_next = model.STAGE_INDEX[model.PATH_MAP[1][0][0]]
    expected = plain.copy()
    expected[stage_of_next] += moved
    assert np.allclose(passed, expected, rtol=0, atol=1e-15)


def test_share_and_turn_on_weight_move_the_windows():
    # a moved turn-off costs the next path the share of it, a moved turn-on costs its own
    # path the weight of it, and a path gains the own gain of its own moved turn-off;
    # instants in ps, moved from the nominal ones
    period = 1000.0
    on, off = model.instants(np.zeros((2, 6)), np.full((2, 6), -5.0), period)
    rule = {"share": 0.8, "weight": 0.3, "gain": 0.85, "reference": (on, off)}
    start, end = model.windows(on, off, period, **rule)
    later_off = off.copy()
    later_off[0, 1] += 1.0
    moved = model.windows(on, later_off, period, **rule)
    assert moved[1][0, 1] - end[0, 1] == pytest.approx(0.85, abs=1e-9)
    assert moved[0][0, 2] - start[0, 2] == pytest.approx(0.8, abs=1e-9)
    later_on = on.copy()
    later_on[0, 2] += 1.0
    moved = model.windows(later_on, off, period, **rule)
    assert moved[0][0, 2] - start[0, 2] == pytest.approx(0.3, abs=1e-9)
    assert np.allclose(moved[1], end, rtol=0, atol=1e-9)
    # the nominal window takes the share of the gap before it
    assert start[0, 2] == pytest.approx(0.8 * off[0, 1] + 0.2 * on[0, 2], abs=1e-9)
    # with w = 1 - s and g = 1 the nominal instants do not matter
    plain = model.windows(later_on, later_off, period, share=0.75, weight=0.25)
    referred = model.windows(later_on, later_off, period, share=0.75, weight=0.25, reference=(on, off))
    assert np.allclose(plain, referred, rtol=0, atol=1e-9)


def test_budget_takes_each_source_alone_from_the_same_draws():
    found = ideal_blocks(flo=(0.5e9, 1.5e9))
    found.edge_cov = np.diag([(0.3e-12) ** 2] * 4)
    found.path_sigma = np.full((2, 2, 2), 0.003)
    drawn = model.population(found, modelbench.SAMPLES, 5)
    summary, _, _ = model.percentile_figures(drawn, found.flo)
    figures = modelbench.budget(found, 5, summary)
    assert set(figures) == {f"budget_{source}_db" for source in model.SOURCES}
    # each source alone rejects at least as well as all of them together
    assert all(value >= summary["hr3_p1_db"] - 0.5 for value in figures.values())
    # sources with no spread leave the ideal receiver's rejection
    assert figures["budget_lna_db"] > 200 and figures["budget_bb1_db"] > 200


def test_chain_deck_takes_the_slicer_bench_and_refuses_another(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    lines = blocks.lodrv_deck(str(header), str(cells), copies=3, chain="slicer")
    assert lines[0].startswith("QUOSIX")
    assert sum(1 for line in lines if line.startswith("xc")) == 3
    assert "let copies = 3" in lines
    with pytest.raises(BenchError):
        blocks.lodrv_deck(str(header), str(cells), copies=3, chain="nochain")


def test_model_bench_refuses_an_unknown_chain(capsys):
    assert modelbench.main(["nochain"]) == 2
    assert "usage" in capsys.readouterr().err
