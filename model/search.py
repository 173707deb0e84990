# Calibration search, emulated bit by bit

import numpy as np

BITS = 6
FULL_SCALE = 2**BITS - 1


def decide(output_mv, trip_mv):
    """Comparator decision: 1 when outp - outn lies above the comparator's trip point."""
    return 1 if output_mv > trip_mv else 0


def dac_shift(sign, code, steps_mv):
    """Output shift of a code, from the shift of each bit alone at that sign."""
    return sum(steps_mv[sign][bit] for bit in range(BITS) if code >> bit & 1)


def calibrate(offset_mv, trip_mv, steps_mv):
    """Sign and code that the search ends on, and the output left at that code."""

    # take the sign at code zero
    # outp above outn needs current into inp, which sign 1 gives
    sign = decide(offset_mv, trip_mv)

    # set each bit, and keep it while the output still leans the same way
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        output = offset_mv + dac_shift(sign, trial, steps_mv)
        if decide(output, trip_mv) == sign:
            code = trial
    return sign, code, offset_mv + dac_shift(sign, code, steps_mv)


def worst_magnitude(values):
    return float(np.max(np.abs(values)))


def offset_statistics(offsets_mv, trips_mv, steps_mv):
    """Spread before and after the search, and the samples that end at full scale."""
    after = []
    full_scale = 0
    for offset, trip in zip(offsets_mv, trips_mv):
        _, code, output = calibrate(offset, trip, steps_mv)
        after.append(output)
        full_scale += code == FULL_SCALE
    after = np.array(after)
    return {
        "offset_before_sigma_mv": float(np.std(offsets_mv)),
        "offset_after_sigma_mv": float(np.std(after)),
        "offset_after_worst_mv": worst_magnitude(after),
        "full_scale_samples": full_scale,
    }


def draw(mean, sigma, count, seed):
    return np.random.default_rng(seed).normal(mean, sigma, count)
