from quosix import datasheet


def test_rows_come_from_every_included_file(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "receive.gain_db"\nmin = 25\n')
    (tmp_path / "benches.toml").write_text('[[spec]]\nname = "startup_late"\nfigure = "startup.cm_error_run2"\nmax = 0.02\n')
    (tmp_path / "single.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "config.toml").write_text(
        f'include = ["{tmp_path / "limits.toml"}", "{tmp_path / "benches.toml"}"]\n'
        '[[spec]]\nname = "phase_map"\nfigure = "phases.phase_map_error"\nmax = 0.1\n')
    names = [row["name"] for row in datasheet.load_rows(str(tmp_path / "config.toml"))]
    assert names == ["gain", "startup_late", "phase_map"]
    assert [row["name"] for row in datasheet.load_rows(str(tmp_path / "single.toml"))] == ["gain"]


def model_logs(spec, corners, missing=None):
    for number, corner in enumerate(corners):
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        names = [key for key, _ in datasheet.BUDGET] + ["share_third", "weight_third"]
        lines = ["# receiver model", "hr3_p1_flo_ghz = 1.5"]
        lines += [f"{name} = {40 + number + index}" for index, name in enumerate(names) if name != missing]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_budget_table_has_every_source_at_every_corner(tmp_path):
    model_logs(tmp_path, datasheet.CORNERS)
    datasheet.budget_table(str(tmp_path), str(tmp_path / "budget.rst"))
    text = (tmp_path / "budget.rst").read_text()
    for _, label in datasheet.BUDGET:
        assert f"   * - {label}" in text
    assert "ff_cold, 1.5 GHz" in text
    assert "     - 43.0 dB" in text


def test_budget_table_fails_without_a_source(tmp_path):
    model_logs(tmp_path, datasheet.CORNERS, missing="budget_lna_db")
    try:
        datasheet.budget_table(str(tmp_path), str(tmp_path / "budget.rst"))
    except KeyError as error:
        assert "budget_lna_db" in str(error)
    else:
        raise AssertionError("a missing budget figure passed")
