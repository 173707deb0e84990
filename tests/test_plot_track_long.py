"""Tests of the long run's plot script."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import plot_track_long  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_changes_are_read_past_the_generator_line(tmp_path):
    print("plot test: a changes file with its generator line reads as times, codes and trims")
    path = write(tmp_path / "changes.csv", "# Written by a script\ntime_us,code,trim\n0.76,0,0\n1.2,-16,3\n")
    times, codes, trims = plot_track_long.read_changes(path)
    assert list(times) == [0.76, 1.2]
    assert list(codes) == [0, -16]
    assert list(trims) == [0, 3]


@pytest.mark.parametrize("text", ["time_us,code\n0,1\n", "time_us,code,trim\n", "time_us,code,trim\n0,x,1\n"])
def test_garbled_changes_fail(tmp_path, text):
    print("plot test: a changes file without its header, rows or numbers is refused")
    with pytest.raises(ValueError):
        plot_track_long.read_changes(write(tmp_path / "changes.csv", text))


def test_missing_changes_fail(tmp_path):
    print("plot test: a missing changes file is refused")
    with pytest.raises(ValueError):
        plot_track_long.read_changes(str(tmp_path / "none.csv"))
