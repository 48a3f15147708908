import numpy as np
import pytest

from quosix import montecarlo
from quosix.bench import BenchError


def write_samples(folder, corner, flo, values, skip=None):
    for sample, (hr3, stage1) in enumerate(values, start=1):
        if sample == skip:
            continue
        run = folder / f"receive_{corner}" / "spec" / "receive" / f"{corner}_flo_{flo:.1f}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"gain_db = 29.7\nhr3_db = {hr3}\nhr3_stage1_db = {stage1}\n")


def test_samples_of_the_point_are_read_in_order(tmp_path):
    values = [(50 + k, 30 + k) for k in range(20)]
    write_samples(tmp_path, "tt", 1e9, values)
    write_samples(tmp_path, "tt", 1.5e9, [(10, 10)] * 20)
    found = montecarlo.transistor_samples(str(tmp_path), "tt", 1e9)
    assert list(found["hr3"]) == [50 + k for k in range(20)]
    assert list(found["hr3_stage1"]) == [30 + k for k in range(20)]


def test_a_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "ss_cold", 1.5e9, [(50, 30)] * 20, skip=7)
    with pytest.raises(BenchError, match="samples"):
        montecarlo.transistor_samples(str(tmp_path), "ss_cold", 1.5e9)


def test_summary_judges_the_median_and_the_quartile():
    rng = np.random.default_rng(4)
    transistors = rng.normal(60, 2, 20)
    inside = montecarlo.summary(transistors, rng.normal(60, 2, 1000))
    assert inside["median_inside"] and inside["quartile_ok"]
    low = montecarlo.summary(transistors, rng.normal(52, 2, 1000))
    assert not low["median_inside"] and low["quartile_ok"]
    high = montecarlo.summary(transistors, rng.normal(66, 2, 1000))
    assert not high["median_inside"] and not high["quartile_ok"]
    assert inside["transistor_median_low"] <= inside["transistor_median"] <= inside["transistor_median_high"]
