"""Tests of the tracking eye measurement."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import prbs  # noqa: E402
import track_eye  # noqa: E402
from link_eye import EyeError  # noqa: E402

PERIOD = 2.5e-9
START = 1.0e-9
SWING = -0.089
DELAY = 0.6e-9
EDGE = 0.2e-9
EYE_FROM = START + 10 * PERIOD
CENTRE_FROM = START + 100 * PERIOD


def wave(bits, centre=0.0, bumps=None):
    """NRZ levels about a centre with linear edges, delayed, one sample every 10 ps."""
    times = np.arange(0.0, START + (len(bits) + 2) * PERIOD, 10e-12)
    values = np.full(times.shape, centre - SWING / 2)
    level = 0.0
    for index, bit in enumerate(bits):
        edge_start = START + index * PERIOD + DELAY
        target = (SWING if bit else 0.0) + (bumps or {}).get(index, 0.0)
        values += (target - level) * np.clip((times - edge_start) / EDGE, 0.0, 1.0)
        level = target
    return times, values


def measure(times, values, bits):
    return track_eye.measure(times, values, bits, START, PERIOD, eye_from=EYE_FROM,
                             centre_from=CENTRE_FROM)


def test_centred_eye_has_no_centre_error():
    print("track eye test: a centred eye reads full swing and no centre")
    bits = prbs.prbs7(254)
    opening, errors, _, centre = measure(*wave(bits), bits)
    assert opening == pytest.approx(abs(SWING), abs=1e-4)
    assert errors == 0
    assert centre == pytest.approx(0.0, abs=1e-5)


def test_centre_is_read_in_both_signs():
    bits = prbs.prbs7(254)
    for shift in (-0.004, 0.004):
        _, errors, _, centre = measure(*wave(bits, centre=shift), bits)
        assert errors == 0
        assert centre == pytest.approx(shift, abs=1e-5)


def test_slice_stays_at_zero():
    print("track eye test: a centre beyond half the swing gives errors at a 0 V slice")
    bits = prbs.prbs7(254)
    _, errors, _, _ = measure(*wave(bits, centre=0.06), bits)
    assert errors > 50


def test_early_bits_count_for_the_eye_but_not_the_centre():
    bits = prbs.prbs7(254)
    one = bits.index(1, 20)
    opening, _, _, centre = measure(*wave(bits, bumps={one: 0.02}), bits)
    assert opening == pytest.approx(abs(SWING) - 0.02, abs=1e-4)
    assert centre == pytest.approx(0.0, abs=1e-5)


def test_short_waveform_fails():
    bits = prbs.prbs7(254)
    times, values = wave(bits)
    keep = times < START + 200 * PERIOD
    with pytest.raises(EyeError):
        measure(times[keep], values[keep], bits)


def test_script_exits_nonzero_without_waveform(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "track_eye.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr
    assert "centre_mv" not in run.stdout


def test_committed_pattern_matches_its_generator(tmp_path):
    fresh = tmp_path / "prbs7_track.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "prbs.py"), "--unit", "--start",
                    str(track_eye.START), "--repeats", str(track_eye.REPEATS), str(fresh)],
                   check=True, capture_output=True)
    with open(os.path.join(ROOT, "benches", "prbs7_track.spice")) as handle:
        assert fresh.read_text() == handle.read()
