"""Eye opening and bit errors of the link testbench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402

SKIP_BITS = 8
PHASE_STEPS = 100


class EyeError(Exception):
    pass


def read_wave(path):
    """Time and differential voltage from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise EyeError(f"waveform file {path} is missing")
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                time, value = float(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                raise EyeError(f"{path}:{number}: cannot read '{line.strip()}'")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise EyeError(f"{path} holds no waveform")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise EyeError(f"{path}: time does not increase")
    return times, np.array(values)


def measure(times, values, bits, start, period, skip=SKIP_BITS, steps=PHASE_STEPS):
    """Best sampling phase over two bits of delay, sliced at the pattern's mean.

    The phase with the fewest errors wins, and the widest opening among those.

    A one lowers the differential output, so a sample under the slice reads as a one.
    Returns the eye opening, the errors at that phase, the phase and the slice level.
    """
    stop = start + len(bits) * period
    if times[0] > start or times[-1] < stop + period:
        raise EyeError("waveform does not cover the pattern and one bit after it")
    inside = (times >= start + period) & (times <= stop + period)
    slice_level = float(np.mean(values[inside]))
    bits = np.asarray(bits[skip:], dtype=bool)
    centres = start + (np.arange(skip, skip + len(bits))) * period
    best = None
    for phase in np.linspace(0.0, 2 * period, 2 * steps, endpoint=False):
        samples = np.interp(centres + phase, times, values)
        ones, zeros = samples[bits], samples[~bits]
        opening = float(np.min(zeros) - np.max(ones))
        errors = int(np.sum(ones >= slice_level) + np.sum(zeros < slice_level))
        if best is None or (errors, -opening) < (best[1], -best[0]):
            best = (opening, errors, phase)
    return best[0], best[1], best[2], slice_level


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "link_wave.txt")
    print(f"link_eye: reading {path}")
    try:
        times, values = read_wave(path)
        opening, errors, phase, slice_level = measure(
            times, values, prbs.pattern(), prbs.START, prbs.BIT_PERIOD)
    except EyeError as problem:
        print(f"link_eye: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"slice_mv = {slice_level * 1e3:.3f}")
    print(f"sample_phase_ns = {phase * 1e9:.3f}")
    print(f"eye_mv = {opening * 1e3:.3f}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
