"""Acquisition, settled code and centre of the long tracking run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402
from link_eye import EyeError, read_wave  # noqa: E402
from track_eye import measure  # noqa: E402

# Pattern written by prbs.py --unit --start 4e-6 --repeats 114 into build/benches/prbs7_long.spice
START = 4.0e-6
REPEATS = 114
PERIOD = 127 * prbs.BIT_PERIOD

# The last 24 pattern periods, 7.6 us, are taken as settled.
SETTLED_PERIODS = 24


def read_codes(path):
    """Time, signed code, signed trim and avg from the deck's wrdata file with its header."""
    if not os.path.isfile(path):
        raise EyeError(f"code file {path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if header[:4] != ["time", "signed_code", "signed_trim", "avg_now"]:
            raise EyeError(f"{path} does not start with the expected header")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as problem:
            raise EyeError(f"{path} holds a line that is not a number: {problem}") from problem
    if table.shape[0] < 2 or table.shape[1] < 4:
        raise EyeError(f"{path} holds too few rows or columns")
    return table[:, 0], np.rint(table[:, 1]).astype(int), np.rint(table[:, 2]).astype(int), table[:, 3]


def changes(times, codes, trims):
    """Rows of time, code and trim at the start and wherever the code or the trim changes."""
    moved = np.flatnonzero((np.diff(codes) != 0) | (np.diff(trims) != 0)) + 1
    keep = np.concatenate(([0], moved))
    return [(times[index], codes[index], trims[index]) for index in keep]


def settle(times, codes, traffic_start, settled_from):
    """Settled code, first time within one LSB of it after traffic starts, and the wander."""
    late = codes[times >= settled_from]
    if late.size == 0:
        raise EyeError("the code trace ends before the settled window")
    values, counts = np.unique(late, return_counts=True)
    settled = int(values[np.argmax(counts)])
    after = times >= traffic_start
    near = np.abs(codes[after] - settled) <= 1
    if not near.any():
        raise EyeError("the code never comes within one LSB of its settled value")
    acquired = times[after][np.argmax(near)]
    return settled, acquired - traffic_start, int(np.max(np.abs(late - settled)))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"track_long: reading {folder}")
    try:
        times, codes, trims, averaging = read_codes(os.path.join(folder, "track_long_code.txt"))
        wave_times, values = read_wave(os.path.join(folder, "track_long_wave.txt"))
        settled_from = START + (REPEATS - SETTLED_PERIODS) * PERIOD
        settled, acquire, wander = settle(times, codes, START, settled_from)
        bits = prbs.prbs7(127 * SETTLED_PERIODS)
        opening, errors, phase, centre = measure(wave_times, values, bits, settled_from, prbs.BIT_PERIOD,
                                                 eye_from=settled_from, centre_from=settled_from)
    except EyeError as problem:
        print(f"track_long: {problem}", file=sys.stderr)
        sys.exit(1)

    # write the code and trim changes for the datasheet
    with open(os.path.join(folder, "track_long_changes.csv"), "w") as handle:
        handle.write("# Written by benches/track_long.py in make track-long; rerun it rather than editing this file.\n")
        handle.write("time_us,code,trim\n")
        for time, code, trim in changes(times, codes, trims):
            handle.write(f"{time * 1e6:.4f},{code},{trim}\n")
    handoff = times[np.argmax(averaging > 0.5)] if np.any(averaging > 0.5) else float("nan")

    print(f"handoff_us = {handoff * 1e6:.3f}")
    print(f"settled_code = {settled}")
    print(f"acquire_us = {acquire * 1e6:.3f}")
    print(f"wander_lsb = {wander}")
    print(f"final_trim = {int(trims[-1])}")
    print(f"centre_signed_mv = {centre * 1e3:.3f}")
    print(f"centre_mv = {abs(centre) * 1e3:.3f}")
    print(f"eye_mv = {opening * 1e3:.3f}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
