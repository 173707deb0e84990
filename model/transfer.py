# Closed-loop transimpedance

import control
import numpy as np


def closed_loop(frequency, forward, feedback):
    """A(s) = a(s) / (1 + a(s) b(s)) from sampled a and b."""
    omega = 2 * np.pi * frequency
    a = control.frd(forward, omega)
    b = control.frd(feedback, omega)
    return control.feedback(a, b).complex


def bandwidth(frequency, response, reference_hz=1e6):
    """Highest frequency at which |response| falls 3 dB under its value at the reference."""
    magnitude_db = 20 * np.log10(np.abs(response))
    reference_db = np.interp(np.log10(reference_hz), np.log10(frequency), magnitude_db)
    below = magnitude_db < reference_db - 3
    falls = np.flatnonzero(~below[:-1] & below[1:])
    if falls.size == 0:
        raise ValueError("the response never falls 3 dB under its reference value")

    # interpolate the last fall on a log frequency axis
    index = falls[-1]
    level = reference_db - 3
    x0, x1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    y0, y1 = magnitude_db[index], magnitude_db[index + 1]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def error_pct(model_value, reference_value):
    return abs(model_value - reference_value) / abs(reference_value) * 100
