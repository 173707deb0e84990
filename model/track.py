# Refinement and tracking loop, emulated decision by decision

import copy

import numpy as np

from benches.prbs import BIT_PERIOD, prbs7
from model import eye, search

# Logic constants
FULL_SCALE = search.FULL_SCALE
VOTE = 3
MAX_WALK = 16
SETTLE_CYCLES = 48
TEST_CYCLES = SETTLE_CYCLES + 2 * VOTE
ACQ_MAX = 8

# Clock of the traffic bench
# The period is off the 2.5 ns data grid, so the decisions walk through every phase of the bit.
CLOCK_PERIOD = 50.125e-9
TEST_TIME = TEST_CYCLES * CLOCK_PERIOD

# Scenarios
TRAFFIC_TESTS = 200
STEADY_TESTS = 100
DARK_CURRENT = 2e-6
DARK_RAMP = 100e-6
DRIFT_TIME = 1e-3
AFTER_RAMP = 100e-6


def signed_shifts(steps_mv):
    """Output shift of every signed code from -63 to 63, at index code + 63."""
    return np.array([search.dac_shift(int(code > 0), abs(code), steps_mv)
                     for code in range(-FULL_SCALE, FULL_SCALE + 1)])


def clamp(codes):
    return np.clip(codes, -FULL_SCALE, FULL_SCALE)


def lag(mean, start, end, elapsed, tau):
    """One-pole filter output after `elapsed` of an input moving linearly from start to end."""
    slope_tau = (end - start) / elapsed * tau
    return end - slope_tau + (mean - start + slope_tau) * np.exp(-elapsed / tau)


def rc_filter(time, signal, tau):
    """Periodic steady state of a uniformly sampled signal through a one-pole RC."""
    bins = np.fft.rfftfreq(len(signal), time[1] - time[0])
    return np.fft.irfft(np.fft.rfft(signal) / (1 + 2j * np.pi * bins * tau), len(signal))


def majority(decisions):
    return 2 * np.sum(decisions, axis=0) > len(decisions)


def round_half_away(twice):
    """Half of an integer, rounded half away from zero."""
    return np.sign(twice) * ((np.abs(twice) + 1) // 2)


class Traffic:
    """A periodic photodiode pattern at the amplifier's output and through the comparator's filter."""

    def __init__(self, frequency, transfer, bits, tau):
        bits = np.asarray(bits)
        time, current = eye.photodiode_current(bits)
        output = eye.through(frequency, transfer, time, current) * 1e3
        self.period = len(bits) * BIT_PERIOD
        self.time = time
        self.mean_current = float(np.mean(current))
        self.mean_mv = float(np.mean(output))
        self.ripple_mv = rc_filter(time, output - self.mean_mv, tau)

        # take the eye's centre where the clean eye is widest
        sample = int(np.argmax(eye.openings(bits, output)))
        levels = output.reshape(len(bits), eye.SAMPLES_PER_BIT)[:, sample]
        self.centre_mv = float((np.mean(levels[bits == 1]) + np.mean(levels[bits == 0])) / 2)
        self.ones_density = float(np.mean(bits))

    def ripple(self, time):
        return np.interp(time, self.time, self.ripple_mv, period=self.period)


class Chip:
    """Every sample's offsets and trips, its code, and the mean on the comparator's filter."""

    def __init__(self, offsets_mv, trips_chop0_mv, trips_chop1_mv, shifts_mv, noise_mv, tau, rng):
        self.offsets = np.asarray(offsets_mv, dtype=float)
        self.trips = (np.asarray(trips_chop0_mv, dtype=float), np.asarray(trips_chop1_mv, dtype=float))
        self.shifts = shifts_mv
        self.noise = noise_mv
        self.tau = tau
        self.rng = rng
        self.count = len(self.offsets)
        self.clamped = np.zeros(self.count, dtype=bool)
        self.code = np.zeros(self.count, dtype=int)

        # Assume the filter has settled on the dark output at code zero before the release.
        self.mean = self.output()

    @property
    def code(self):
        return self._code

    @code.setter
    def code(self, value):
        self._code = clamp(np.asarray(value, dtype=int))
        self.clamped |= np.abs(self._code) == FULL_SCALE

    def output(self):
        """Differential output in the dark at the present code, in mV."""
        return self.offsets + self.shifts[self.code + FULL_SCALE]

    def decide(self, level_mv, chop):
        """Decisions d, 1 when the level lies above this chop state's threshold.

        Every decision carries the output noise of the direct path, which overstates the
        noise that the filtered path sees.
        """
        noise = self.rng.normal(0.0, self.noise, self.count)
        return level_mv + noise > self.trips[chop]

    def vote(self, chop):
        """Majority of a vote's direct-path decisions at the present code."""
        return majority([self.decide(self.output(), chop) for _ in range(VOTE)])

    def hold(self, cycles, which=None):
        """Let the filter follow the dark output at the present code for some cycles."""
        target = self.output()
        settled = lag(self.mean, target, target, cycles * CLOCK_PERIOD, self.tau)
        self.mean = settled if which is None else np.where(which, settled, self.mean)


# Search and refinement, dark, direct path

def run_search(chip):
    """Search with one noisy decision a bit, leaving its code c0 on the chip, and return the sign."""
    sign = chip.decide(chip.output(), 0)
    direction = np.where(sign, 1, -1)
    magnitude = np.zeros(chip.count, dtype=int)
    for bit in reversed(range(search.BITS)):
        trial = magnitude | 1 << bit
        chip.code = direction * trial
        chip.hold(1)
        keep = chip.decide(chip.output(), 0) == sign
        magnitude = np.where(keep, trial, magnitude)
    chip.code = direction * magnitude
    return sign


def refine(chip, sign):
    """Walk with chop at 1 until the vote flips, then hold the midpoint of both thresholds.

    Returns the comparator's offset in whole LSB, which tracking owes from a zone edge.
    """
    start = chip.code.copy()
    start_sign = np.where(sign, 1, -1)

    # vote at the search's code for the walk's direction
    first = chip.vote(1)
    chip.hold(VOTE)
    direction = np.where(first, 1, -1)
    walking = chip.code != direction * FULL_SCALE

    # step one LSB a vote until the vote flips, the walk ends or the clamp stops it
    for count in range(1, MAX_WALK + 1):
        if not walking.any():
            break
        chip.code = np.where(walking, chip.code + direction, chip.code)
        flipped = chip.vote(1) != first
        chip.hold(VOTE, walking)
        blocked = chip.code == direction * FULL_SCALE
        walking &= ~(flipped | blocked | (count == MAX_WALK))
    end = chip.code.copy()

    # apply the midpoint one cycle after the last vote
    chip.hold(1)
    chip.code = round_half_away(start + end + (start_sign - direction) // 2)
    return np.abs(2 * end - direction - 2 * start - start_sign) // 4


# Tracking, filtered path

class Loop:
    """Registers of the tracking loop, one entry a sample.

    A loop starts as the refinement leaves it, acquiring at the widest stride, or acquired at
    stride 1 as a load leaves it.
    """

    def __init__(self, offset_lsb, acquired=False):
        count = len(offset_lsb)
        self.offset_lsb = offset_lsb
        self.stride = np.full(count, 1 if acquired else ACQ_MAX, dtype=int)
        self.acquired = np.full(count, acquired, dtype=bool)
        self.moved = np.zeros(count, dtype=bool)
        self.moved_up = np.zeros(count, dtype=bool)
        self.before_move = np.zeros(count, dtype=int)
        self.undone = np.zeros(count, dtype=bool)
        self.undone_up = np.zeros(count, dtype=bool)
        self.owed = np.zeros(count, dtype=int)
        self.owed_up = np.zeros(count, dtype=bool)
        self.pending = np.zeros(count, dtype=bool)
        self.pending_up = np.zeros(count, dtype=bool)

    def act(self, chip, above_chop0, above_chop1):
        """Move, wait for a confirmation, pay an owed LSB, undo, park on the zone edge, or hold."""
        code = chip.code
        outside = above_chop0 == above_chop1
        zone = ~outside
        up = above_chop1

        # hold a lone outside result while centred until the next test confirms it
        confirmed = self.pending & (self.pending_up == up)
        lone = outside & self.acquired & ~self.moved & (self.owed == 0) & ~confirmed
        moving = outside & ~lone

        # halve the stride at a reversal
        reversal = moving & self.moved & (self.moved_up != up)
        stride = np.where(reversal, np.maximum(self.stride // 2, 1), self.stride)

        # sort the zone results
        paying = zone & (self.owed > 0)
        undoing = zone & ~paying & self.moved & (self.stride > 1)
        parking = zone & ~paying & self.moved & (self.stride == 1)
        parking_undone = zone & ~paying & ~self.moved & self.undone

        # update the registers from their old values
        new_code = np.where(moving, code + np.where(up, stride, -stride), code)
        new_code = np.where(paying, code + np.where(self.owed_up, 1, -1), new_code)
        new_code = np.where(undoing, self.before_move, new_code)
        self.before_move = np.where(moving, code, self.before_move)
        self.stride = np.select([moving, undoing, parking_undone], [stride, self.stride // 2, 1], self.stride)
        self.acquired = self.acquired | parking | parking_undone
        self.owed = np.select([moving, paying, parking | parking_undone],
                              [0, self.owed - 1, self.offset_lsb], self.owed)
        self.owed_up = np.select([parking, parking_undone], [self.moved_up, self.undone_up], self.owed_up)
        self.undone_up = np.where(undoing, self.moved_up, self.undone_up)
        self.undone = np.where(undoing, True, self.undone & ~(moving | paying | parking_undone))
        self.pending_up = np.where(lone, up, self.pending_up)
        self.pending = lone
        self.moved_up = np.where(moving, up, self.moved_up)
        self.moved = moving
        chip.code = new_code


def run_tests(chip, loop, traffic, phase, start, tests, extra):
    """Run tests of the loop from time `start`, with extra(time) in mV on the output.

    Returns the codes in force during each test and the start time of each test.
    """
    instants = np.arange(2 * VOTE) + SETTLE_CYCLES + 0.5
    codes = np.empty((tests, chip.count), dtype=int)
    begins = start + np.arange(tests) * TEST_TIME
    for index, begin in enumerate(begins):
        codes[index] = chip.code
        steady = chip.output() + traffic.mean_mv

        # follow the filter to each decision in the clock's low phase, and on to the test's end
        times = np.append(begin + instants * CLOCK_PERIOD, begin + TEST_TIME)
        previous, mean = begin, chip.mean
        levels = []
        for time in times:
            mean = lag(mean, steady + extra(previous), steady + extra(time), time - previous, chip.tau)
            levels.append(mean + traffic.ripple(time + phase))
            previous = time
        chip.mean = mean

        # vote with chop 0, then with chop 1, and act
        above_chop0 = majority([chip.decide(level, 0) for level in levels[:VOTE]])
        above_chop1 = majority([chip.decide(level, 1) for level in levels[VOTE:2 * VOTE]])
        loop.act(chip, above_chop0, above_chop1)
    return codes, begins


def centres(chip, traffic, codes, begins, extra):
    """Eye centre in traffic at each test's code, at the start and the end of the test, in mV."""
    base = chip.offsets + chip.shifts[codes + FULL_SCALE] + traffic.centre_mv
    at_start = base + np.array([np.broadcast_to(extra(begin), chip.count) for begin in begins])
    at_end = base + np.array([np.broadcast_to(extra(begin + TEST_TIME), chip.count) for begin in begins])
    return np.maximum(np.abs(at_start), np.abs(at_end))


def settled_codes(codes):
    """Most frequent code of each sample over the given tests."""
    return np.array([np.bincount(column + FULL_SCALE).argmax() - FULL_SCALE for column in codes.T])


def acquisition_time(codes, begins, settled):
    """Time from the first test to the first code within one LSB of the settled code.

    Later excursions are the loop's wander, which is reported on its own.
    """
    first = np.argmax(np.abs(codes - settled) <= 1, axis=0)
    return begins[first] - begins[0]


def no_extra(time):
    return 0.0


def imbalance_mv_per_pct(frequency, transfer, tau):
    """Move of the centre against the mean per percent of ones density, PRBS7 against its complement."""
    bits = np.array(prbs7(127))
    balanced = Traffic(frequency, transfer, bits, tau)
    complement = Traffic(frequency, transfer, 1 - bits, tau)
    moved = (balanced.centre_mv - balanced.mean_mv) - (complement.centre_mv - complement.mean_mv)
    return abs(moved) / abs(balanced.ones_density - complement.ones_density) / 100


def emulate(offsets_mv, trips_chop0_mv, trips_chop1_mv, drifts_mv, steps_mv, frequency, transfer,
            noise_mv, tau, seed):
    """Search, refinement and tracking of every sample, and the figures that they give."""
    rng = np.random.default_rng(seed)
    shifts = signed_shifts(steps_mv)
    chip = Chip(offsets_mv, trips_chop0_mv, trips_chop1_mv, shifts, noise_mv, tau, rng)
    traffic = Traffic(frequency, transfer, prbs7(127), tau)
    zt_dc = float(np.real(transfer[0]))

    # search and refine in the dark
    sign = run_search(chip)
    search_code = chip.code.copy()
    loop = Loop(refine(chip, sign))
    refined = chip.output()

    # track PRBS7 traffic from the dark code, each sample at its own data phase
    phase = rng.uniform(0.0, traffic.period, chip.count)
    codes, begins = run_tests(chip, loop, traffic, phase, 0.0, TRAFFIC_TESTS, no_extra)
    steady = codes[-STEADY_TESTS:]
    settled = settled_codes(steady)
    acquire = acquisition_time(codes, begins, settled)
    centre = centres(chip, traffic, steady, begins[-STEADY_TESTS:], no_extra)
    end = begins[-1] + TEST_TIME

    # ramp a dark current, and separately drift the amplifier's offset, from the settled loop
    def dark(time):
        return zt_dc * DARK_CURRENT * np.clip((time - end) / DARK_RAMP, 0.0, 1.0) * 1e3

    def drift(time):
        return np.asarray(drifts_mv) * np.clip((time - end) / DRIFT_TIME, 0.0, 1.0)

    worst = {}
    for name, extra, duration in (("dark", dark, DARK_RAMP), ("drift", drift, DRIFT_TIME)):
        scenario_chip, scenario_loop = copy.deepcopy((chip, loop))
        tests = int(np.ceil((duration + AFTER_RAMP) / TEST_TIME))
        scenario_codes, scenario_begins = run_tests(scenario_chip, scenario_loop, traffic, phase, end,
                                                    tests, extra)
        worst[name] = float(np.max(centres(scenario_chip, traffic, scenario_codes, scenario_begins, extra)))
        chip.clamped |= scenario_chip.clamped

    # count the range for a 2 uA dark current in units of the DAC current that cancels the traffic
    cancel_sign = 0 if traffic.mean_mv < 0 else 1
    unit = 2 * abs(sum(steps_mv[cancel_sign])) / FULL_SCALE * 1e-3 / abs(zt_dc)
    range_codes = np.abs(search_code) + 2 * (traffic.mean_current + DARK_CURRENT) / unit

    return {
        "refine_worst_mv": float(np.max(np.abs(refined))),
        "track_acquire_us": float(np.max(acquire)) * 1e6,
        "track_centre_worst_mv": float(np.max(centre)),
        "track_wander_lsb": float(np.max(np.abs(steady - settled))),
        "clamp_samples": int(np.sum(chip.clamped)),
        "track_dark_ramp_centre_mv": worst["dark"],
        "track_drift_centre_mv": worst["drift"],
        "imbalance_centre_mv_per_pct": imbalance_mv_per_pct(frequency, transfer, tau),
        "range_codes_worst": float(np.max(range_codes)),
    }
