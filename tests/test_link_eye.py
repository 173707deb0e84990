"""Tests of the link eye measurement."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import link_eye  # noqa: E402
import prbs  # noqa: E402

PERIOD = 2.5e-9
START = 1.0e-9
SWING = -0.089
DELAY = 0.6e-9
EDGE = 0.2e-9


def wave(bits, swing=SWING, delay=DELAY, offset=0.0, bumps=None):
    """NRZ levels with linear edges, delayed, one sample every 10 ps."""
    times = np.arange(0.0, START + (len(bits) + 2) * PERIOD, 10e-12)
    values = np.full(times.shape, offset)
    level = 0.0
    for index, bit in enumerate(bits):
        edge_start = START + index * PERIOD + delay
        target = (swing if bit else 0.0) + (bumps or {}).get(index, 0.0)
        ramp = np.clip((times - edge_start) / EDGE, 0.0, 1.0)
        values += (target - level) * ramp
        level = target
    return times, values


def test_clean_eye_is_full_swing():
    bits = prbs.prbs7(127)
    opening, errors, phase, _ = link_eye.measure(*wave(bits), bits, START, PERIOD)
    print(f"clean eye {opening * 1e3:.2f} mV at {phase * 1e9:.2f} ns")
    assert opening == pytest.approx(0.089, abs=1e-4)
    assert errors == 0


def test_phase_follows_the_delay():
    bits = prbs.prbs7(127)
    _, _, early, _ = link_eye.measure(*wave(bits, delay=0.3e-9), bits, START, PERIOD)
    _, _, late, _ = link_eye.measure(*wave(bits, delay=1.3e-9), bits, START, PERIOD)
    assert late - early == pytest.approx(1.0e-9, abs=0.1e-9)


def test_swapped_sign_fails():
    bits = prbs.prbs7(127)
    opening, errors, _, _ = link_eye.measure(*wave(bits, swing=-SWING), bits, START, PERIOD)
    assert opening < 0
    assert errors > 50


def test_slice_follows_the_mean_both_ways():
    bits = prbs.prbs7(127)
    for offset in (-0.010, 0.010):
        opening, errors, _, slice_level = link_eye.measure(
            *wave(bits, offset=offset), bits, START, PERIOD)
        assert errors == 0
        assert opening == pytest.approx(0.089, abs=1e-4)
        assert slice_level == pytest.approx(offset + SWING * 64 / 127, abs=3e-3)


def test_counts_each_wrong_bit():
    bits = prbs.prbs7(127)
    flipped = {20: 0.120 if bits[20] else -0.120, 50: 0.120 if bits[50] else -0.120,
               90: 0.120 if bits[90] else -0.120}
    sent = wave(bits, bumps=flipped)
    _, errors, _, _ = link_eye.measure(*sent, bits, START, PERIOD)
    assert errors == 3


def test_worst_bit_sets_the_opening_in_either_order():
    bits = prbs.prbs7(127)
    one, zero = bits.index(1, 30), bits.index(0, 30)
    first = wave(bits, bumps={one: 0.030, zero: -0.020})
    second = wave(bits, bumps={one: 0.020, zero: -0.030})
    for sent in (first, second):
        opening, _, _, _ = link_eye.measure(*sent, bits, START, PERIOD)
        assert opening == pytest.approx(0.089 - 0.050, abs=1e-4)


def test_short_waveform_fails():
    bits = prbs.prbs7(127)
    times, values = wave(bits)
    keep = times < START + 60 * PERIOD
    with pytest.raises(link_eye.EyeError):
        link_eye.measure(times[keep], values[keep], bits, START, PERIOD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(link_eye.EyeError, match="missing"):
        link_eye.read_wave(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 0.0\n1e-9 nan-ish\n")
    with pytest.raises(link_eye.EyeError, match="cannot read"):
        link_eye.read_wave(str(garbled))


def test_script_exits_nonzero_without_waveform(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "link_eye.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr
    assert "eye_mv" not in run.stdout


def test_prbs7_repeats_every_127_bits():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(sum(1 for _ in run) for run in _runs(bits[:127])) == 7


def _runs(bits):
    run = [bits[0]]
    for bit in bits[1:]:
        if bit == run[-1]:
            run.append(bit)
        else:
            yield run
            run = [bit]
    yield run


def test_committed_stimulus_matches_its_generator(tmp_path):
    fresh = tmp_path / "prbs7.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "prbs.py"), str(fresh)],
                   check=True, capture_output=True)
    committed = os.path.join(ROOT, "benches", "prbs7.spice")
    with open(committed) as handle:
        assert fresh.read_text() == handle.read()
