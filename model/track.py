# Calibration and tracking loop, emulated decision by decision

import copy

import numpy as np

from benches.prbs import BIT_PERIOD, prbs7
from model import eye, search

# Logic constants
FULL_SCALE = search.FULL_SCALE
TRIM_BITS = 6
TRIM_FULL_SCALE = 2**TRIM_BITS - 1
VOTE = 3
VOTED_TRIM_BITS = 2
MAX_WALK = 8
TEST_CYCLES = 2 * VOTE
SETTLE_CYCLES = 48
ACQ_STRIDE = 16
COUNT_NEEDED = 5
COUNT_WINDOW = 7

# Edges of the dark sequence, counted from the reset release
# The search is done at edge 10 and the trim is set at edge 21, after its 11 decisions. The
# walk and the dark tests move the code in 3-cycle votes up to edge 62, so that the code and
# the trim hold over cycle 63, where the calibration bench reads the offset.
SEARCH_START = 3
SEARCH_END = 10
TRIM_SET = 21
DARK_LAST_EDGE = 62
AVG_EDGE = 64

# Clock of the traffic bench
# The period is off the 2.5 ns data grid, so the decisions walk through every phase of the bit.
CLOCK_PERIOD = 50.125e-9

# Scenarios
TRAFFIC_TIME = 400e-6
STEADY_TIME = 200e-6
DARK_CURRENT = 2e-6
DARK_RAMP = 100e-6
DRIFT_TIME = 1e-3
AFTER_RAMP = 100e-6


def signed_shifts(steps_mv):
    """Output shift of every signed code from -63 to 63, at index code + 63."""
    return np.array([search.dac_shift(int(code > 0), abs(code), steps_mv)
                     for code in range(-FULL_SCALE, FULL_SCALE + 1)])


def clamp(codes, full_scale=FULL_SCALE):
    return np.clip(codes, -full_scale, full_scale)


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
    """Every sample's offsets, trips and trim, its code and trim, and the mean on its filter.

    trim_shifts holds each sample's move of the chop-0 trip at every trim code from -63 to 63
    (index code + 63), and residual_shifts the move of its chopped residual. The chop-1 trip
    moves the other way, by the trim's shift less twice the residual's.
    """

    def __init__(self, offsets_mv, trips_chop0_mv, trips_chop1_mv, trim_shifts_mv, residual_shifts_mv,
                 shifts_mv, noise_mv, tau, rng, history=False):
        self.offsets = np.asarray(offsets_mv, dtype=float)
        self.count = len(self.offsets)
        self.trips = (np.asarray(trips_chop0_mv, dtype=float), np.asarray(trips_chop1_mv, dtype=float))
        self.trim_shifts = np.broadcast_to(np.asarray(trim_shifts_mv, dtype=float),
                                           (self.count, 2 * TRIM_FULL_SCALE + 1))
        self.residual_shifts = np.broadcast_to(np.asarray(residual_shifts_mv, dtype=float),
                                               (self.count, 2 * TRIM_FULL_SCALE + 1))
        self.rows = np.arange(self.count)
        self.shifts = shifts_mv
        self.noise = noise_mv
        self.tau = tau
        self.rng = rng
        self.cycle = 0
        self.history = [] if history else None
        self.clamped = np.zeros(self.count, dtype=bool)
        self.trim_clamped = np.zeros(self.count, dtype=bool)
        self.trim_used = np.zeros(self.count, dtype=int)
        self._code = np.zeros(self.count, dtype=int)
        self._trim = np.zeros(self.count, dtype=int)

        # Assume the filter has settled on the dark output at code zero before the release.
        self.mean = self.output()
        self.record()

    @property
    def code(self):
        return self._code

    @code.setter
    def code(self, value):
        self._code = clamp(np.asarray(value, dtype=int))
        self.clamped |= np.abs(self._code) == FULL_SCALE
        self.record()

    @property
    def trim(self):
        return self._trim

    @trim.setter
    def trim(self, value):
        self._trim = clamp(np.asarray(value, dtype=int), TRIM_FULL_SCALE)
        self.trim_clamped |= np.abs(self._trim) == TRIM_FULL_SCALE
        self.trim_used = np.maximum(self.trim_used, np.abs(self._trim))
        self.record()

    def record(self):
        if self.history is None:
            return
        if self.history and np.array_equal(self.history[-1][1], self._code) \
                and np.array_equal(self.history[-1][2], self._trim):
            return
        self.history.append((self.cycle, self._code.copy(), self._trim.copy()))

    def output(self):
        """Differential output in the dark at the present code, in mV."""
        return self.offsets + self.shifts[self.code + FULL_SCALE]

    def threshold(self, chop, trim=None):
        """Level at which the decision of this chop state turns 1, at a trim code."""
        index = (self.trim if trim is None else trim) + TRIM_FULL_SCALE
        shift = self.trim_shifts[self.rows, index]
        if chop == 0:
            return self.trips[0] + shift
        return self.trips[1] - shift + 2 * self.residual_shifts[self.rows, index]

    def decide(self, level_mv, chop, trim=None):
        """Decisions d, 1 when the level lies above this chop state's threshold.

        Every decision carries the output noise of the direct path, which overstates the
        noise that the filtered path sees.
        """
        noise = self.rng.normal(0.0, self.noise, self.count)
        return level_mv + noise > self.threshold(chop, trim)

    def vote(self, chop, trim=None):
        """Majority of a vote's direct-path decisions at the present code."""
        return majority([self.decide(self.output(), chop, trim) for _ in range(VOTE)])

    def hold(self, cycles):
        """Let the filter follow the dark output at the present code for some cycles."""
        target = self.output()
        self.mean = lag(self.mean, target, target, cycles * CLOCK_PERIOD, self.tau)
        self.cycle += cycles


# Dark sequence, direct path

def run_search(chip):
    """Search with one noisy decision a bit and chop at 0, leaving its code on the chip."""
    chip.hold(SEARCH_START)
    sign = chip.decide(chip.output(), 0)
    direction = np.where(sign, 1, -1)
    magnitude = np.zeros(chip.count, dtype=int)
    for bit in reversed(range(search.BITS)):
        chip.hold(1)
        trial = magnitude | 1 << bit
        chip.code = direction * trial
        keep = chip.decide(chip.output(), 0) == sign
        magnitude = np.where(keep, trial, magnitude)
    chip.hold(1)
    chip.code = direction * magnitude


def search_trim(chip):
    """Search the trim with chop at 1 at the search's code, set half of it, and return the result."""
    level = chip.output()
    zero = np.zeros(chip.count, dtype=int)
    positive = ~chip.decide(level, 1, zero)
    direction = np.where(positive, 1, -1)
    magnitude = zero.copy()
    for bit in reversed(range(TRIM_BITS)):
        trial = magnitude | 1 << bit
        decisions = VOTE if bit < VOTED_TRIM_BITS else 1
        above = majority([chip.decide(level, 1, direction * trial) for _ in range(decisions)])
        magnitude = np.where(~above == positive, trial, magnitude)
    chip.hold(TRIM_SET - chip.cycle)
    result = direction * magnitude
    chip.trim = round_half_away(result)
    return result


def walk_and_test(chip):
    """Walk the code with chop-0 votes, then run dark tests, one 3-cycle vote a slot.

    Each slot's vote ends at the edge where the code or the trim moves. No test starts that
    would end after the last edge of the dark sequence.
    """
    walk, first_half, second_half, idle = range(4)
    state = np.full(chip.count, walk)
    steps = np.zeros(chip.count, dtype=int)
    held_chop0 = np.zeros(chip.count, dtype=bool)
    for slot in range((DARK_LAST_EDGE - TRIM_SET) // VOTE):
        vote0, vote1 = chip.vote(0), chip.vote(1)
        chip.hold(VOTE)

        # take the walk's direction from its first vote, and end it on a flip, the clamp or its last step
        if slot == 0:
            first = vote0
        direction = np.where(first, 1, -1)
        walking = state == walk
        stopping = walking & ((vote0 != first) | (chip.code == direction * FULL_SCALE))
        stepping = walking & ~stopping
        steps += stepping
        ends = stopping | (stepping & (steps == MAX_WALK))

        # act at the end of a test's chop-1 vote
        acting = state == second_half
        agree = held_chop0 == vote1
        code_move = np.where(stepping, direction, np.where(acting & agree, np.where(vote1, 1, -1), 0))
        trim_move = np.where(acting & ~agree, np.where(held_chop0, 1, -1), 0)
        held_chop0 = np.where(state == first_half, vote0, held_chop0)

        # start a test only if it ends within the dark sequence
        next_test = first_half if chip.cycle + TEST_CYCLES <= DARK_LAST_EDGE else idle
        state = np.select([ends | acting, stepping, state == first_half], [next_test, walk, second_half], state)
        chip.code = chip.code + code_move
        chip.trim = chip.trim + trim_move
    chip.hold(AVG_EDGE - chip.cycle)
    return steps


def calibrate_dark(chip):
    """Search, trim search, walk and dark tests, and the trim search's result and walk's steps."""
    run_search(chip)
    result = search_trim(chip)
    return result, walk_and_test(chip)


# Tracking, filtered path

class Loop:
    """Registers of the tracking loop, one entry a sample.

    A loop starts acquiring at the widest stride, as the dark sequence leaves it, or acquired
    at stride 1, as a load leaves it. The settling wait runs from last_change, the edge of the
    last code change or of the switch to the filtered path.
    """

    def __init__(self, last_change, acquired=False):
        count = len(last_change)
        self.last_change = np.array(last_change, dtype=int)
        self.stride = np.full(count, 1 if acquired else ACQ_STRIDE, dtype=int)
        self.moved = np.zeros(count, dtype=bool)
        self.moved_up = np.zeros(count, dtype=bool)
        self.ups = np.zeros(count, dtype=int)
        self.downs = np.zeros(count, dtype=int)
        self.tests = np.zeros(count, dtype=int)

    def act(self, chip, above_chop0, above_chop1, start):
        """Step the trim, move the code by the stride or on a count, from a test begun at cycle start."""
        agree = above_chop0 == above_chop1
        up = above_chop0 & above_chop1
        down = agree & ~up
        direction = np.where(up, 1, -1)

        # step the trim on every disagreement
        trim = np.where(agree, chip.trim, chip.trim + np.where(above_chop0, 1, -1))

        # count only the tests that start once the filter has settled on the last code
        counted = start - self.last_change >= SETTLE_CYCLES
        acquiring = counted & (self.stride > 1)
        tallying = counted & (self.stride == 1)

        # acquire: halve at a reversal and ahead of the clamp, and stop on a disagreement
        # A move that lands on full scale even at stride 1 is left to the count, because a test
        # just after a large move reads the filter's lag.
        jumping = acquiring & agree
        reversal = jumping & self.moved & (self.moved_up != up)
        stride = np.where(reversal, np.maximum(self.stride // 2, 1), self.stride)
        for _ in range(ACQ_STRIDE.bit_length()):
            beyond = jumping & (stride > 1) & (np.abs(chip.code + direction * stride) >= FULL_SCALE)
            stride = np.where(beyond, stride // 2, stride)
        lands = jumping & (np.abs(chip.code + direction * stride) >= FULL_SCALE)
        jumping &= ~lands
        stride = np.where((acquiring & ~agree) | lands, 1, stride)

        # tally the acquired loop's tests, and move one LSB on a count
        ups = self.ups + (tallying & up)
        downs = self.downs + (tallying & down)
        tests = self.tests + tallying
        step_up = tallying & (ups >= COUNT_NEEDED)
        step_down = tallying & (downs >= COUNT_NEEDED)
        moving = jumping | step_up | step_down
        restart = moving | (tallying & (tests >= COUNT_WINDOW))

        # update the registers from their old values
        move = np.where(jumping, direction * stride, np.where(step_up, 1, np.where(step_down, -1, 0)))
        self.stride = stride
        self.moved |= jumping
        self.moved_up = np.where(jumping, up, self.moved_up)
        self.ups = np.where(restart, 0, ups)
        self.downs = np.where(restart, 0, downs)
        self.tests = np.where(restart, 0, tests)
        # a count that asks to move past full scale restarts the tally but not the wait
        stuck = (step_up & (chip.code == FULL_SCALE)) | (step_down & (chip.code == -FULL_SCALE))
        self.last_change = np.where(moving & ~stuck, start + TEST_CYCLES, self.last_change)
        chip.cycle = start + TEST_CYCLES
        chip.code = chip.code + move
        chip.trim = trim


def run_tests(chip, loop, traffic, phase, start, tests, extra, traffic_start=AVG_EDGE):
    """Run back-to-back tests of the loop from cycle start, with extra(time) in mV on the output.

    The traffic is on from cycle traffic_start. Returns the codes and trims in force during
    each test and the cycle at which each test starts.
    """
    codes = np.empty((tests, chip.count), dtype=int)
    trims = np.empty((tests, chip.count), dtype=int)
    begins = start + np.arange(tests) * TEST_CYCLES
    on_from = traffic_start * CLOCK_PERIOD
    for index, begin in enumerate(begins):
        codes[index] = chip.code
        trims[index] = chip.trim
        output = chip.output()

        # follow the filter to each decision in the clock's low phase, and on to the test's end
        times = np.append((begin + np.arange(TEST_CYCLES) + 0.5) * CLOCK_PERIOD, (begin + TEST_CYCLES) * CLOCK_PERIOD)
        previous, mean = begin * CLOCK_PERIOD, chip.mean
        levels = []
        for time in times:
            traffic_on = previous >= on_from
            steady = output + (traffic.mean_mv if traffic_on else 0.0)
            mean = lag(mean, steady + extra(previous), steady + extra(time), time - previous, chip.tau)
            levels.append(mean + (traffic.ripple(time - on_from + phase) if traffic_on else 0.0))
            previous = time
        chip.mean = mean

        # vote with chop 0, then with chop 1, and act
        above_chop0 = majority([chip.decide(level, 0) for level in levels[:VOTE]])
        above_chop1 = majority([chip.decide(level, 1) for level in levels[VOTE:TEST_CYCLES]])
        loop.act(chip, above_chop0, above_chop1, begin)
    return codes, trims, begins


def centres(chip, traffic, codes, begins, extra):
    """Eye centre in traffic at each test's code, at the start and the end of the test, in mV."""
    base = chip.offsets + chip.shifts[codes + FULL_SCALE] + traffic.centre_mv
    at_start = base + np.array([np.broadcast_to(extra(begin * CLOCK_PERIOD), chip.count) for begin in begins])
    at_end = base + np.array([np.broadcast_to(extra((begin + TEST_CYCLES) * CLOCK_PERIOD), chip.count)
                              for begin in begins])
    return np.maximum(np.abs(at_start), np.abs(at_end))


def settled_codes(codes):
    """Most frequent code of each sample over the given tests."""
    return np.array([np.bincount(column + FULL_SCALE).argmax() - FULL_SCALE for column in codes.T])


def acquisition_cycles(codes, begins, settled, start):
    """Cycles from start to the first test from which the code stays within one LSB of the settled code.

    A sample still more than one LSB away in the last test is given the whole run.
    """
    far = np.abs(codes - settled) > 1
    last_far = np.where(far.any(axis=0), len(codes) - 1 - np.argmax(far[::-1], axis=0), -1)
    ends = np.append(begins, begins[-1] + TEST_CYCLES)
    return ends[last_far + 1] - start


def no_extra(time):
    return 0.0


def imbalance_mv_per_pct(frequency, transfer, tau):
    """Move of the centre against the mean per percent of ones density, PRBS7 against its complement."""
    bits = np.array(prbs7(127))
    balanced = Traffic(frequency, transfer, bits, tau)
    complement = Traffic(frequency, transfer, 1 - bits, tau)
    moved = (balanced.centre_mv - balanced.mean_mv) - (complement.centre_mv - complement.mean_mv)
    return abs(moved) / abs(balanced.ones_density - complement.ones_density) / 100


def test_count(duration):
    return int(np.ceil(duration / (TEST_CYCLES * CLOCK_PERIOD)))


def emulate(offsets_mv, trips_chop0_mv, trips_chop1_mv, trim_shifts_mv, residual_shifts_mv, drifts_mv, steps_mv,
            frequency, transfer, noise_mv, tau, seed):
    """Dark calibration and tracking of every sample, and the figures that they give."""
    rng = np.random.default_rng(seed)
    chip = Chip(offsets_mv, trips_chop0_mv, trips_chop1_mv, trim_shifts_mv, residual_shifts_mv,
                signed_shifts(steps_mv), noise_mv, tau, rng)
    traffic = Traffic(frequency, transfer, prbs7(127), tau)
    zt_dc = float(np.real(transfer[0]))

    # calibrate in the dark up to the rise of avg
    trim_result, walk_steps = calibrate_dark(chip)
    refined = chip.output()

    # track PRBS7 traffic from the dark code, each sample at its own data phase
    loop = Loop(np.full(chip.count, AVG_EDGE))
    phase = rng.uniform(0.0, traffic.period, chip.count)
    tests = test_count(TRAFFIC_TIME)
    codes, trims, begins = run_tests(chip, loop, traffic, phase, AVG_EDGE, tests, no_extra)
    steady = codes[-test_count(STEADY_TIME):]
    settled = settled_codes(steady)
    acquire = acquisition_cycles(codes, begins, settled, AVG_EDGE) * CLOCK_PERIOD
    centre = centres(chip, traffic, steady, begins[-len(steady):], no_extra)
    end = AVG_EDGE + tests * TEST_CYCLES
    end_time = end * CLOCK_PERIOD

    # ramp a dark current, and separately drift the amplifier's offset, from the settled loop
    def dark(time):
        return zt_dc * DARK_CURRENT * np.clip((time - end_time) / DARK_RAMP, 0.0, 1.0) * 1e3

    def drift(time):
        return np.asarray(drifts_mv) * np.clip((time - end_time) / DRIFT_TIME, 0.0, 1.0)

    worst = {}
    for name, extra, duration in (("dark", dark, DARK_RAMP), ("drift", drift, DRIFT_TIME)):
        scenario_chip, scenario_loop = copy.deepcopy((chip, loop))
        scenario_codes, _, scenario_begins = run_tests(scenario_chip, scenario_loop, traffic, phase, end,
                                                       test_count(duration + AFTER_RAMP), extra)
        worst[name] = float(np.max(centres(scenario_chip, traffic, scenario_codes, scenario_begins, extra)))
        chip.clamped |= scenario_chip.clamped
        chip.trim_clamped |= scenario_chip.trim_clamped
        chip.trim_used = np.maximum(chip.trim_used, scenario_chip.trim_used)

    # count the range that the amplifier's offset, the traffic and a 2 uA dark current need
    cancel_sign = 0 if traffic.mean_mv < 0 else 1
    lsb = abs(sum(steps_mv[cancel_sign])) / FULL_SCALE
    range_codes = np.abs(chip.offsets + traffic.mean_mv + zt_dc * DARK_CURRENT * 1e3) / lsb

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
        "walk_steps_worst": int(np.max(walk_steps)),
        "trim_search_worst": int(np.max(np.abs(trim_result))),
        "trim_used_worst": int(np.max(chip.trim_used)),
        "trim_clamp_samples": int(np.sum(chip.trim_clamped | (np.abs(trim_result) == TRIM_FULL_SCALE))),
        "trim_wander_codes": int(np.max(np.ptp(trims[-len(steady):], axis=0))),
    }


def emulate_sample(offset_mv, trip_chop0_mv, trip_chop1_mv, trim_shifts_mv, residual_shifts_mv, steps_mv,
                   frequency, transfer, noise_mv, tau, duration, seed, phase=0.0, traffic_start=AVG_EDGE):
    """Code and trim of one sample against time from the reset release, for a plot beside a long run.

    The traffic starts at cycle traffic_start (at least the rise of avg) and the run lasts
    duration seconds from the reset release. Returns the times in seconds at which the code or
    the trim changes, with the code and trim from each.
    """
    if traffic_start < AVG_EDGE:
        raise ValueError(f"the traffic must start at cycle {AVG_EDGE} or later")
    chip = Chip([offset_mv], [trip_chop0_mv], [trip_chop1_mv], [trim_shifts_mv], [residual_shifts_mv],
                signed_shifts(steps_mv), noise_mv, tau, np.random.default_rng(seed), history=True)
    traffic = Traffic(frequency, transfer, prbs7(127), tau)
    calibrate_dark(chip)
    loop = Loop([AVG_EDGE])
    tests = max(0, int((duration / CLOCK_PERIOD - AVG_EDGE) // TEST_CYCLES))
    run_tests(chip, loop, traffic, np.array([phase]), AVG_EDGE, tests, no_extra, traffic_start)
    cycles = np.array([cycle for cycle, _, _ in chip.history])
    return (cycles * CLOCK_PERIOD, np.array([int(code[0]) for _, code, _ in chip.history]),
            np.array([int(trim[0]) for _, _, trim in chip.history]))
