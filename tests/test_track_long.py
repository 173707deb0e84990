"""Tests of the long tracking run's reader."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import track_long  # noqa: E402
from link_eye import EyeError  # noqa: E402


def steps(levels, spacing=1e-6):
    """A code trace that holds each level for one spacing, ten samples a level."""
    times = np.arange(len(levels) * 10) * spacing / 10
    codes = np.repeat(np.asarray(levels), 10)
    return times, codes


def test_settle_finds_code_time_and_wander():
    print("checking acquisition and wander on a known trace")
    times, codes = steps([0, 0, 16, 32, 48, 44, 46, 45, 46, 45, 45, 45])
    settled, acquire, wander = track_long.settle(times, codes, 1e-6, 8e-6)
    assert settled == 45
    assert acquire == pytest.approx(4e-6)
    assert wander == 1


def test_settle_reads_both_signs():
    print("checking a negative settled code")
    times, codes = steps([0, -16, -32, -24, -20, -22, -21, -21, -21])
    settled, acquire, wander = track_long.settle(times, codes, 0.0, 6e-6)
    assert settled == -21
    assert acquire == pytest.approx(4e-6)
    assert wander == 0


def test_settle_fails_when_the_trace_ends_early():
    times, codes = steps([0, 10, 20, 30])
    with pytest.raises(EyeError):
        track_long.settle(times, codes, 1e-6, 5e-6)


def test_changes_list_code_and_trim_moves():
    print("checking the change list")
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rows = track_long.changes(times, np.array([0, 0, 5, 5, 5]), np.array([0, 1, 1, 1, -2]))
    assert rows == [(0.0, 0, 0), (1.0, 0, 1), (2.0, 5, 1), (4.0, 5, -2)]


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def test_read_codes_reads_columns(tmp_path):
    path = write(tmp_path / "codes.txt", "time signed_code signed_trim avg_now\n0 1 -2 0\n1e-6 -3 4 1\n")
    times, codes, trims, averaging = track_long.read_codes(path)
    assert list(codes) == [1, -3]
    assert list(trims) == [-2, 4]
    assert list(averaging) == [0, 1]


@pytest.mark.parametrize("text", [
    "time signed_code avg_now\n0 1 0\n1 2 0\n",
    "time signed_code signed_trim avg_now\n0 1 -2 0\n1e-6 x 4 1\n",
    "time signed_code signed_trim avg_now\n0 1 -2 0\n",
])
def test_read_codes_refuses_garbled_files(tmp_path, text):
    with pytest.raises(EyeError):
        track_long.read_codes(write(tmp_path / "codes.txt", text))


def test_read_codes_refuses_a_missing_file(tmp_path):
    with pytest.raises(EyeError):
        track_long.read_codes(str(tmp_path / "none.txt"))
