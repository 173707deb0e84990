# PRBS7 eye through the model's transfer

import numpy as np

from benches.prbs import BIT_PERIOD, EDGE, ONE_CURRENT, prbs7

SAMPLES_PER_BIT = 64
PHASES = 16

# Take the noise at a bit error ratio of 1e-12
Q_1E12 = 7.034


def photodiode_current(bits):
    """Periodic current that holds each bit and ramps linearly into it."""
    count = len(bits) * SAMPLES_PER_BIT
    time = np.arange(count) * BIT_PERIOD / SAMPLES_PER_BIT
    level = bits * ONE_CURRENT
    previous = np.roll(level, 1)
    position = time % BIT_PERIOD
    index = (time // BIT_PERIOD).astype(int)
    ramp = np.clip(position / EDGE, 0, 1)
    return time, previous[index] + (level[index] - previous[index]) * ramp


def through(frequency, transfer, time, signal):
    """Periodic steady-state response of a signal through a sampled transfer."""
    step = time[1] - time[0]
    spectrum = np.fft.rfft(signal)
    bins = np.fft.rfftfreq(len(signal), step)

    # interpolate magnitude and phase on a log axis, hold the lowest point down to DC,
    # and drop what lies above the sweep
    magnitude = np.abs(transfer)
    phase = np.unwrap(np.angle(transfer))
    log_bins = np.log10(np.maximum(bins, frequency[0]))
    response = np.interp(log_bins, np.log10(frequency), magnitude) * np.exp(
        1j * np.interp(log_bins, np.log10(frequency), phase)
    )
    response[0] = np.real(transfer[0])
    response[bins > frequency[-1]] = 0
    return np.fft.irfft(spectrum * response, len(signal))


def openings(bits, waveform):
    """Vertical eye opening at each sampling phase of the bit, either polarity."""
    samples = waveform.reshape(len(bits), SAMPLES_PER_BIT)
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    return np.maximum(zeros.min(axis=0) - ones.max(axis=0), ones.min(axis=0) - zeros.max(axis=0))


def worst_ripple(frequency, transfer, ripple_gain, ripple_hz, ripple_pp):
    """Bits, time, output under the ripple phase that closes the eye most, sampling index, opening."""

    # use two pattern periods, which hold a whole number of 200 MHz ripple cycles
    bits = np.array(prbs7(2 * 127))
    time, current = photodiode_current(bits)
    output = through(frequency, transfer, time, current)

    # sample where the clean eye is widest
    # The ripple is not locked to the data, so the sampling phase is chosen without it
    # and every ripple phase is then tried at that point.
    sample = int(np.argmax(openings(bits, output)))

    amplitude = ripple_pp / 2 * ripple_gain
    worst = None
    for phase in np.arange(PHASES) * 2 * np.pi / PHASES:
        rippled = output + amplitude * np.sin(2 * np.pi * ripple_hz * time + phase)
        opening = openings(bits, rippled)[sample]
        if worst is None or opening < worst[1]:
            worst = (rippled, opening)
    return bits, time, worst[0], sample, worst[1]


def eye(frequency, transfer, ripple_gain, ripple_hz, ripple_pp, noise_sigma):
    """Eye in volts under a supply ripple at its worst phase, less the noise at 1e-12."""
    opening = worst_ripple(frequency, transfer, ripple_gain, ripple_hz, ripple_pp)[4]
    return opening - 2 * Q_1E12 * noise_sigma
