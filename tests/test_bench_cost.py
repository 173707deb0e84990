"""Tests of the testbench cost table."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import bench_cost  # noqa: E402


def make_run(folder, start, end, deck="run.sp", log="run.log"):
    os.makedirs(folder)
    for name, stamp in ((deck, start), (log, end)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))


def test_costs_add_runs_and_pick_the_longest(tmp_path):
    print("checking totals and the longest run in both orders")
    make_run(tmp_path / "calibration" / "tt_sample_1", 1000, 1140)
    make_run(tmp_path / "calibration" / "tt_sample_2", 1000, 1060)
    make_run(tmp_path / "model" / "tt", 2000, 2600, deck="command.log.cmd", log="command.log")
    make_run(tmp_path / "track" / "tt", 0, 30)
    make_run(tmp_path / "track" / "ss_hot", 0, 90)
    costs = bench_cost.bench_costs(str(tmp_path))
    assert costs["calibration"] == (2, 200, 140)
    assert costs["model"] == (1, 600, 600)
    assert costs["track"] == (2, 120, 90)
    text = bench_cost.table(costs)
    assert text.index("model") < text.index("calibration") < text.index("track")
    assert "     - 5\n     - 15.3" in text


def test_a_deck_run_counts_from_its_command_line_file(tmp_path):
    print("checking a deck's run whose command line file is older than its deck")
    make_run(tmp_path / "link" / "tt", 500, 2300, deck="run.log.cmd")
    assert bench_cost.bench_costs(str(tmp_path))["link"] == (1, 1800, 1800)


def test_a_run_without_a_log_fails(tmp_path):
    os.makedirs(tmp_path / "track" / "tt")
    with pytest.raises(bench_cost.CostError):
        bench_cost.bench_costs(str(tmp_path))


def test_a_log_older_than_its_deck_fails(tmp_path):
    make_run(tmp_path / "track" / "tt", 100, 50)
    with pytest.raises(bench_cost.CostError):
        bench_cost.bench_costs(str(tmp_path))


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(bench_cost.CostError):
        bench_cost.bench_costs(str(tmp_path))
    with pytest.raises(bench_cost.CostError):
        bench_cost.bench_costs(str(tmp_path / "none"))
