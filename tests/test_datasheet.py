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
