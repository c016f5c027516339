# ---------------------------------------------------------------------------
# test_run_cost.py   bench run times from a run folder
# ---------------------------------------------------------------------------

import os

import pytest

import pd_common as pd
import run_cost


def bench_run(root, bench, run, span_s, spice=()):
    folder = root / bench / run
    folder.mkdir(parents=True)
    first, last = folder / "deck.sp", folder / "command.log"
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1000.0 + span_s, 1000.0 + span_s))
    for name, seconds in spice:
        pd.record_cpu(folder, name, seconds)
    if spice:
        os.utime(folder / pd.RUNS_FILE, (1000.0 + span_s / 2,) * 2)
    return folder


def test_summary_adds_runs_and_samples_per_bench(tmp_path):
    bench_run(tmp_path, "spur", "tt", 600, [("band_curves", 300), ("spur_ripple", 240)])
    bench_run(tmp_path, "spur", "tt_sample_1", 120, [("spur_ripple", 100)])
    bench_run(tmp_path, "chain", "tt", 60)
    table = run_cost.summary(tmp_path)
    assert table["spur"]["runs"] == 2 and table["spur"]["samples"] == 1
    assert table["spur"]["wall_min"] == pytest.approx(12.0)
    assert table["spur"]["spice_cpu_min"] == pytest.approx(640 / 60)
    assert table["spur"]["shortest_min"] == pytest.approx(2.0)
    assert table["spur"]["longest_min"] == pytest.approx(10.0)
    assert table["chain"]["wall_min"] == pytest.approx(1.0)
    assert table["chain"]["spice_cpu_min"] == 0.0


def test_longest_and_shortest_in_either_order(tmp_path):
    bench_run(tmp_path, "lock", "ss_cold", 1800)
    bench_run(tmp_path, "lock", "tt", 900)
    forward = run_cost.summary(tmp_path)["lock"]
    assert (forward["shortest_min"], forward["longest_min"]) == (15.0, 30.0)


def test_missing_empty_or_garbled_run_folders_fail(tmp_path):
    with pytest.raises(run_cost.CostError):
        run_cost.summary(tmp_path / "absent")
    with pytest.raises(run_cost.CostError):
        run_cost.summary(tmp_path)
    folder = bench_run(tmp_path, "noise", "tt", 60)
    (folder / pd.RUNS_FILE).write_text("noise_rppd\n")
    with pytest.raises(pd.BenchError):
        run_cost.summary(tmp_path)


def test_a_run_with_one_file_cannot_be_timed(tmp_path):
    folder = tmp_path / "bands" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("log\n")
    with pytest.raises(run_cost.CostError):
        run_cost.summary(tmp_path)
