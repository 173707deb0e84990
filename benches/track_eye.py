"""Eye, centre and bit errors of the tracking testbench, sliced at 0 V."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402
from link_eye import EyeError, read_wave  # noqa: E402

# Pattern written by prbs.py --unit --start 0.9e-6 --repeats 18 into prbs7_track.spice
START = 0.9e-6
REPEATS = 18

# The code is loaded at 0.9 us, and the loop's first test acts near 3.6 us.
EYE_FROM = 1.0e-6
CENTRE_FROM = 3.7e-6
PHASE_STEPS = 100


def measure(times, values, bits, start, period, eye_from=EYE_FROM, centre_from=CENTRE_FROM,
            steps=PHASE_STEPS):
    """Opening and errors over every bit at the best phase, sliced at 0 V, and the centre there.

    A one lowers the differential output, so a sample under 0 V reads as a one. The phase with
    the fewest errors wins, and the widest opening among those. The centre is the mean of the
    one and zero levels at that phase, over the bits after centre_from.
    Returns the opening, the errors, the phase and the centre.
    """
    bits = np.asarray(bits, dtype=bool)
    stop = start + len(bits) * period
    if times[0] > start or times[-1] < stop:
        raise EyeError("waveform does not cover the pattern")
    starts = start + np.arange(len(bits)) * period
    eye_bits = starts >= eye_from
    centre_bits = starts >= centre_from
    if not np.any(centre_bits & bits) or not np.any(centre_bits & ~bits):
        raise EyeError("no ones or no zeros after the centre window opens")

    # keep the phases whose samples stay inside the waveform
    best = None
    for phase in np.linspace(0.0, 2 * period, 2 * steps, endpoint=False):
        inside = eye_bits & (starts + phase <= times[-1])
        samples = np.interp(starts[inside] + phase, times, values)
        ones, zeros = samples[bits[inside]], samples[~bits[inside]]
        opening = float(np.min(zeros) - np.max(ones))
        errors = int(np.sum(ones >= 0.0) + np.sum(zeros < 0.0))
        if best is None or (errors, -opening) < (best[1], -best[0]):
            best = (opening, errors, phase)
    opening, errors, phase = best

    # take the centre at the chosen phase
    inside = centre_bits & (starts + phase <= times[-1])
    samples = np.interp(starts[inside] + phase, times, values)
    centre = (np.mean(samples[bits[inside]]) + np.mean(samples[~bits[inside]])) / 2
    return opening, errors, phase, float(centre)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "track_wave.txt")
    print(f"track_eye: reading {path}")
    try:
        times, values = read_wave(path)
        opening, errors, phase, centre = measure(
            times, values, prbs.prbs7(127 * REPEATS), START, prbs.BIT_PERIOD)
    except EyeError as problem:
        print(f"track_eye: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"sample_phase_ns = {phase * 1e9:.3f}")
    print(f"centre_signed_mv = {centre * 1e3:.3f}")
    print(f"centre_mv = {abs(centre) * 1e3:.3f}")
    print(f"eye_mv = {opening * 1e3:.3f}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
