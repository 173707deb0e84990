# Model tests

import os
import re
import subprocess
import sys

import numpy as np
import pytest

from model import bench, eye, noise, nominal, search, spice, track, transfer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = np.logspace(5, 10, 401)


def ideal_steps(lsb_mv=1.0):
    """Sign 1 lowers the output, sign 0 raises it, one LSB a unit."""
    return {
        0: [lsb_mv * 2**bit for bit in range(search.BITS)],
        1: [-lsb_mv * 2**bit for bit in range(search.BITS)],
    }


# Loop

def test_one_pole_loop_bandwidth():
    print("model test: a one-pole loop of gain 15 closes 16 times wider")
    forward_pole = 20e6
    forward = -30e3 / (1 + 1j * FREQUENCY / forward_pole)
    feedback = np.full(FREQUENCY.shape, -1 / 2000)
    closed = transfer.closed_loop(FREQUENCY, forward, feedback)
    assert abs(closed[0]) == pytest.approx(30e3 / 16, rel=1e-3)
    assert transfer.bandwidth(FREQUENCY, closed) == pytest.approx(16 * forward_pole, rel=0.01)


def test_bandwidth_takes_the_last_fall():
    print("model test: a response with a notch under -3 dB reads its last fall")
    response = 1 / (1 + 1j * FREQUENCY / 1e8)
    notch = (FREQUENCY > 1e6) & (FREQUENCY < 2e6)
    response[notch] *= 0.5
    assert transfer.bandwidth(FREQUENCY, response, reference_hz=3e5) == pytest.approx(1e8, rel=0.01)


def test_bandwidth_error_is_a_magnitude():
    assert transfer.error_pct(90, 100) == pytest.approx(10)
    assert transfer.error_pct(110, 100) == pytest.approx(10)


def test_flat_response_has_no_bandwidth():
    with pytest.raises(ValueError, match="never falls"):
        transfer.bandwidth(FREQUENCY, np.ones(FREQUENCY.shape))


# Noise

def test_resistor_noise_in_parallel_capacitor_gives_kt_over_c():
    print("model test: a 1 kOhm resistor across 1 pF integrates to kT/C")
    resistance, capacitance, temperature = 1e3, 1e-12, 300.0
    frequency = np.logspace(0, 13, 4001)
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    density = np.full(frequency.shape, noise.resistor_current_density(resistance, temperature))
    sigma = noise.output_sigma(frequency, density, impedance)
    assert sigma**2 == pytest.approx(1.380649e-23 * temperature / capacitance, rel=0.01)


def test_resistor_current_density():
    assert noise.resistor_current_density(1e3, 300.0) == pytest.approx(4.07e-12, rel=0.01)


# Search

@pytest.mark.parametrize("offset, sign, code, left", [
    (20.3, 1, 20, 0.3),
    (-20.3, 0, 20, -0.3),
    (0.4, 1, 0, 0.4),
    (-0.4, 0, 0, -0.4),
    (1.6, 1, 1, 0.6),
    (-1.6, 0, 1, -0.6),
])
def test_search_finds_a_known_code(offset, sign, code, left):
    print(f"model test: offset {offset} mV ends at sign {sign}, code {code}")
    found_sign, found_code, output = search.calibrate(offset, 0.0, ideal_steps())
    assert (found_sign, found_code) == (sign, code)
    assert output == pytest.approx(left)


def test_search_settles_on_the_comparator_trip():
    print("model test: a comparator trip of +2 mV shifts the result by +2 mV")
    _, code, output = search.calibrate(20.3, 2.0, ideal_steps())
    assert code == 18
    assert output == pytest.approx(2.3)


@pytest.mark.parametrize("offset", [80.0, -80.0])
def test_search_beyond_full_scale(offset):
    _, code, output = search.calibrate(offset, 0.0, ideal_steps())
    assert code == search.FULL_SCALE
    assert abs(output) == pytest.approx(80.0 - 63.0)


def test_statistics_count_full_scale_samples():
    offsets = np.array([80.0, -80.0, 20.3, -0.4])
    trips = np.zeros(4)
    statistics = search.offset_statistics(offsets, trips, ideal_steps())
    assert statistics["full_scale_samples"] == 2
    assert statistics["offset_after_worst_mv"] == pytest.approx(17.0)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 1.0, 2.0]])
def test_worst_magnitude_in_any_order(values):
    assert search.worst_magnitude(np.array(values)) == 3.0


def test_draws_repeat_with_their_seed():
    first = search.draw(0.0, 1.0, 1000, 5)
    assert np.array_equal(first, search.draw(0.0, 1.0, 1000, 5))
    assert np.std(first) == pytest.approx(1.0, rel=0.1)


# Eye

FLAT = np.full(FREQUENCY.shape, -1e3 + 0j)


def test_eye_of_a_flat_transfer():
    print("model test: 50 uA through 1 kOhm opens 50 mV")
    assert eye.eye(FREQUENCY, FLAT, 0.0, 200e6, 50e-3, 0.0) == pytest.approx(50e-3, rel=1e-3)


def test_eye_loses_the_ripple_peak_to_peak():
    print("model test: 5 mV of output ripple closes the eye by 5 mV")
    assert eye.eye(FREQUENCY, FLAT, 0.1, 200e6, 50e-3, 0.0) == pytest.approx(45e-3, rel=1e-3)


def test_eye_loses_noise_at_1e12():
    assert eye.eye(FREQUENCY, FLAT, 0.0, 200e6, 50e-3, 1e-3) == pytest.approx(50e-3 - 14.068e-3, rel=1e-3)


def test_eye_in_either_polarity():
    bits = np.array([0, 1, 1, 0])
    low_ones = np.repeat(np.array([0.0, -1.0, -1.0, 0.0]), eye.SAMPLES_PER_BIT)
    assert eye.openings(bits, low_ones).max() == pytest.approx(1.0)
    assert eye.openings(bits, -low_ones).max() == pytest.approx(1.0)


def test_one_pole_transfer_slows_the_edges():
    slow = -1e3 / (1 + 1j * FREQUENCY / 100e6)
    assert eye.eye(FREQUENCY, slow, 0.0, 200e6, 50e-3, 0.0) < 45e-3


# Dark calibration and tracking

TRIM_STEP_MV = 0.25


def linear_trim(step_mv=TRIM_STEP_MV):
    return step_mv * np.arange(-track.TRIM_FULL_SCALE, track.TRIM_FULL_SCALE + 1)


def ideal_chip(offsets_mv, comparator_offsets_mv, noise_mv=0.0, seed=1):
    """Samples on the ideal 1 mV DAC and a 0.25 mV linear trim, chop-0 trips at e and chop-1 trips at -e."""
    offsets = np.atleast_1d(np.asarray(offsets_mv, dtype=float))
    offset = np.broadcast_to(np.asarray(comparator_offsets_mv, dtype=float), offsets.shape)
    return track.Chip(offsets, offset, -offset, linear_trim(), np.zeros(2 * track.TRIM_FULL_SCALE + 1),
                      track.signed_shifts(ideal_steps()), noise_mv, 1e-6, np.random.default_rng(seed))


@pytest.mark.parametrize("duty", [0.25, 0.5, 0.8])
def test_filtered_square_wave(duty):
    print(f"model test: a square wave of duty {duty} keeps its mean and its RC ripple through the filter")
    period, tau, count = 1e-6, 2e-6, 4000
    time = np.arange(count) * period / count
    filtered = track.rc_filter(time, np.where(time < duty * period, 1.0, 0.0), tau)
    assert np.mean(filtered) == pytest.approx(duty, rel=1e-6)
    rising, falling = np.exp(-duty * period / tau), np.exp(-(1 - duty) * period / tau)
    ripple = (1 - rising) * (1 - falling) / (1 - rising * falling)
    assert np.ptp(filtered) == pytest.approx(ripple, rel=0.01)


def test_filter_follows_steps_and_ramps():
    tau = 1e-6
    assert track.lag(1.0, 0.0, 0.0, tau, tau) == pytest.approx(np.exp(-1))
    print("model test: a ramp of 1 mV/us trails by 1 mV through a 1 us filter")
    assert track.lag(0.0, 0.0, 10.0, 10e-6, tau) == pytest.approx(9.0 + np.exp(-10))


@pytest.mark.parametrize("twice, half", [(17, 9), (-17, -9), (14, 7), (-14, -7), (1, 1), (-1, -1), (0, 0)])
def test_half_rounds_away_from_zero(twice, half):
    assert track.round_half_away(twice) == half


def test_vector_search_matches_the_bitwise_search():
    print("model test: the noiseless search of 200 samples ends on the codes of the bitwise search")
    offsets = search.draw(0.0, 30.0, 200, 7)
    trips = search.draw(0.0, 2.0, 200, 8)
    chip = ideal_chip(offsets, trips)
    track.run_search(chip)
    assert chip.cycle == track.SEARCH_END
    for offset, trip, code in zip(offsets, trips, chip.code):
        sign, magnitude, _ = search.calibrate(offset, trip, ideal_steps())
        assert code == (magnitude if sign else -magnitude)


@pytest.mark.parametrize("offset, comparator_offset, search_code, result, trim", [
    (20.3, 2.0, 18, -17, -9),
    (-20.3, -2.0, -18, 17, 9),
    (20.3, -2.0, 22, 14, 7),
    (-20.3, 2.0, -22, -14, -7),
])
def test_trim_is_half_of_its_search(offset, comparator_offset, search_code, result, trim):
    print(f"model test: a {comparator_offset} mV comparator at {offset} mV searches trim {result} and keeps {trim}")
    chip = ideal_chip(offset, comparator_offset)
    track.run_search(chip)
    assert chip.code[0] == search_code
    assert track.search_trim(chip)[0] == result
    assert chip.trim[0] == trim
    assert chip.cycle == track.TRIM_SET

    # the trim brings the two trips to within a step of the residual, here zero
    assert chip.threshold(0)[0] == pytest.approx(comparator_offset + TRIM_STEP_MV * trim)
    assert chip.threshold(0)[0] == pytest.approx(-chip.threshold(1)[0])
    assert abs(chip.threshold(0)[0]) <= TRIM_STEP_MV


def test_dark_sequence_walks_then_tests():
    print("model test: 20.3 mV with a 2 mV comparator walks from 18 to 21, then dithers to 21 by cycle 64")
    chip = ideal_chip(20.3, 2.0)
    chip.history = []
    result, steps = track.calibrate_dark(chip)
    assert result[0] == -17 and steps[0] == 3
    assert chip.cycle == track.AVG_EDGE
    codes = [(cycle, int(code[0])) for cycle, code, _ in chip.history]
    assert codes[-7:] == [(24, 19), (27, 20), (30, 21), (39, 20), (45, 21), (51, 20), (57, 21)]
    assert chip.trim[0] == -9
    assert chip.output()[0] == pytest.approx(-0.7)


def test_walk_stops_at_its_count():
    print(f"model test: a walk from code 0 to an offset of 20.3 mV stops after {track.MAX_WALK} steps, "
          "and two dark tests add one LSB each")
    chip = ideal_chip(20.3, 0.0)
    chip.cycle = track.TRIM_SET
    assert track.walk_and_test(chip)[0] == track.MAX_WALK
    assert chip.code[0] == track.MAX_WALK + 2


@pytest.mark.parametrize("offset, end", [(80.0, 63), (-80.0, -63)])
def test_dark_sequence_stops_at_the_clamp(offset, end):
    print(f"model test: an offset of {offset} mV holds the code at {end}")
    chip = ideal_chip(offset, 0.5)
    track.calibrate_dark(chip)
    assert chip.code[0] == end
    assert chip.clamped[0]


TESTS = {"UP": (True, True), "DOWN": (False, False), "HIGH": (True, False), "LOW": (False, True)}


def run_votes(loop, chip, results, spacing=track.SETTLE_CYCLES + track.TEST_CYCLES):
    """Act on a list of test results, each started `spacing` cycles after the last, and return the codes."""
    codes = []
    for result in results:
        above_chop0, above_chop1 = TESTS[result]
        start = chip.cycle + spacing - track.TEST_CYCLES
        loop.act(chip, np.array([above_chop0]), np.array([above_chop1]), start)
        codes.append(int(chip.code[0]))
    return codes


def loop_at(code, acquired):
    """A loop whose code was set at cycle 0, with the settling wait over."""
    chip = ideal_chip(0.0, 0.0)
    chip.code = np.array([code])
    chip.cycle = track.SETTLE_CYCLES
    return chip, track.Loop([0], acquired=acquired)


def test_reversal_halves_the_stride():
    print("model test: strides of 16 halve at each reversal to 8, 4, 2 and 1")
    chip, loop = loop_at(0, False)
    codes = run_votes(loop, chip, ["UP", "UP", "DOWN", "UP", "DOWN", "DOWN", "UP"])
    assert codes == [16, 32, 24, 28, 26, 24, 25]
    assert loop.stride[0] == 1


@pytest.mark.parametrize("up, end", [(True, 63), (False, -63)])
def test_acquisition_halves_before_the_clamp(up, end):
    print(f"model test: strides toward {end} halve ahead of the clamp, which the code then holds")
    sign = 1 if up else -1
    chip, loop = loop_at(sign * 20, False)
    counted = run_votes(loop, chip, ["UP" if up else "DOWN"] * 5)
    assert counted == [sign * code for code in (36, 52, 60, 62, 62)]
    assert loop.stride[0] == 1 and not chip.clamped[0]
    print("model test: the count then takes the code to the clamp, and holds it there")
    assert run_votes(loop, chip, ["UP" if up else "DOWN"] * 10) == [sign * 62] * 4 + [end] * 6
    assert chip.clamped[0]


def test_disagreement_ends_acquisition_and_steps_the_trim():
    chip, loop = loop_at(10, False)
    assert run_votes(loop, chip, ["HIGH", "HIGH", "LOW"]) == [10, 10, 10]
    assert loop.stride[0] == 1
    assert chip.trim[0] == 1


def test_tests_during_the_wait_do_not_count():
    print("model test: after a move, tests that start within the settling wait move nothing")
    chip, loop = loop_at(0, False)
    assert run_votes(loop, chip, ["UP"]) == [16]
    assert run_votes(loop, chip, ["UP"] * 8, spacing=track.TEST_CYCLES) == [16] * 8
    assert run_votes(loop, chip, ["UP"], spacing=track.TEST_CYCLES) == [32]


@pytest.mark.parametrize("results, codes", [
    (["UP", "DOWN", "UP", "HIGH", "UP", "UP", "UP"], [20, 20, 20, 20, 20, 20, 21]),
    (["DOWN", "LOW", "DOWN", "DOWN", "UP", "DOWN", "DOWN"], [20, 20, 20, 20, 20, 20, 19]),
    (["UP", "UP", "DOWN", "DOWN", "HIGH", "UP", "UP", "UP", "UP", "UP", "UP", "UP"], [20] * 11 + [21]),
])
def test_count_moves_on_five_of_seven(results, codes):
    print(f"model test: {' '.join(results)} moves on the fifth agreeing test of a window of seven")
    chip, loop = loop_at(20, True)
    assert run_votes(loop, chip, results, spacing=track.TEST_CYCLES) == codes


@pytest.mark.parametrize("result, end", [("UP", 63), ("DOWN", -63)])
def test_count_at_the_clamp_keeps_the_wait(result, end):
    print(f"model test: a count past {end} restarts the tally, and the next test still counts")
    chip, loop = loop_at(end, True)
    assert run_votes(loop, chip, [result] * 5, spacing=track.TEST_CYCLES) == [end] * 5
    assert loop.last_change[0] == 0 and loop.tests[0] == 0
    assert run_votes(loop, chip, [result], spacing=track.TEST_CYCLES) == [end]
    assert loop.tests[0] == 1


def test_count_restarts_after_a_move():
    chip, loop = loop_at(20, True)
    assert run_votes(loop, chip, ["UP"] * 5, spacing=track.TEST_CYCLES) == [20, 20, 20, 20, 21]
    print("model test: after a move, four agreeing tests left over from the old tally move nothing")
    assert run_votes(loop, chip, ["UP"] * 4) == [21] * 4
    assert run_votes(loop, chip, ["UP"]) == [22]


@pytest.mark.parametrize("result, end", [("HIGH", 63), ("LOW", -63)])
def test_trim_clamps_and_never_wraps(result, end):
    print(f"model test: 70 disagreeing tests step the trim to {end} and hold it there")
    chip, loop = loop_at(20, True)
    run_votes(loop, chip, [result] * 70)
    assert chip.trim[0] == end
    assert chip.trim_clamped[0] and chip.trim_used[0] == 63
    assert chip.code[0] == 20


def test_trim_closes_the_zone_in_traffic():
    print("model test: a 3 mV comparator is trimmed to -12 steps, and the code dithers about the centre")
    chip = ideal_chip(-0.2, 3.0)
    chip.code = np.array([0])
    loop = track.Loop([0], acquired=True)
    traffic = track.Traffic(FREQUENCY, FLAT, track.prbs7(127), 1e-6)
    codes, trims, _ = track.run_tests(chip, loop, traffic, np.zeros(1), track.AVG_EDGE, 200, track.no_extra,
                                      traffic_start=10**9)
    assert trims[-1, 0] == -12
    assert set(codes[-100:, 0]) == {-1, 0}


def test_imbalance_of_a_flat_transfer():
    print("model test: 50 mV of swing moves the centre 0.5 mV per percent of ones density")
    assert track.imbalance_mv_per_pct(FREQUENCY, FLAT, 1e-6) == pytest.approx(0.5, rel=0.02)


def test_acquisition_counts_to_the_last_excursion():
    codes = np.array([[0, 0], [20, 4], [9, 5], [10, 4], [12, 5], [10, 5]])
    begins = 100 + 6 * np.arange(6)
    settled = np.array([10, 5])
    assert list(track.acquisition_cycles(codes, begins, settled, 100)) == [30, 6]
    print("model test: a sample still off in its last test gets the whole run")
    assert list(track.acquisition_cycles(codes[:-1], begins[:-1], settled, 100)) == [30, 6]
    assert list(track.acquisition_cycles(codes[::-1], begins, settled, 100)) == [36, 36]


def test_emulation_gives_every_figure():
    print("model test: 20 samples through the whole emulation give finite figures")
    offsets = search.draw(0.0, 2.0, 20, 3)
    trips = search.draw(0.0, 1.5, 20, 4)
    figures = track.emulate(offsets, trips, -trips, linear_trim(), np.zeros(2 * track.TRIM_FULL_SCALE + 1),
                            np.zeros(20), ideal_steps(), FREQUENCY, FLAT, 0.0, 1e-6, 5)
    assert set(figures) == {
        "refine_worst_mv", "track_acquire_us", "track_centre_worst_mv", "track_wander_lsb",
        "clamp_samples", "track_dark_ramp_centre_mv", "track_drift_centre_mv",
        "imbalance_centre_mv_per_pct", "range_codes_worst", "walk_steps_worst", "trim_search_worst", "trim_used_worst",
        "trim_clamp_samples", "trim_wander_codes",
    }
    assert all(np.isfinite(value) for value in figures.values())
    assert figures["refine_worst_mv"] <= 1.0 + TRIM_STEP_MV
    assert figures["clamp_samples"] == 0 and figures["trim_clamp_samples"] == 0
    assert figures["track_wander_lsb"] <= 1
    mean_current = np.mean(eye.photodiode_current(np.array(track.prbs7(127)))[1])
    assert figures["range_codes_worst"] == pytest.approx(
        np.max(np.abs(offsets - (mean_current + track.DARK_CURRENT) * 1e3 * 1e3)), rel=1e-3)


def test_one_sample_against_time():
    print("model test: a nominal sample on a 1 kOhm transfer settles near code -25 with its trim near zero")
    times, codes, trims = track.emulate_sample(0.0, 0.0, 0.0, linear_trim(), np.zeros(2 * track.TRIM_FULL_SCALE + 1),
                                               ideal_steps(), FREQUENCY, FLAT, 0.0, 1e-6, 100e-6, 3)
    assert np.all(np.diff(times) >= 0) and times[0] == 0.0 and times[-1] < 100e-6
    assert abs(codes[-1] + 25) <= 1
    assert abs(trims[-1]) <= 1
    with pytest.raises(ValueError, match="cycle 64"):
        track.emulate_sample(0.0, 0.0, 0.0, linear_trim(), np.zeros(2 * track.TRIM_FULL_SCALE + 1), ideal_steps(),
                             FREQUENCY, FLAT, 0.0, 1e-6, 100e-6, 3, traffic_start=10)


def nominal_archive(path, **drop):
    arrays = {"frequency": FREQUENCY, "model": FLAT, "output_sigma": 0.0, "filter_tau": 1e-6,
              "dac_steps_mv": np.array([ideal_steps()[0], ideal_steps()[1]]), "nominal_offset_mv": 3.4,
              "trim_shifts_mv": np.tile(linear_trim(), (len(bench.TRIM_SEEDS), 1)),
              "residual_shifts_mv": np.zeros((len(bench.TRIM_SEEDS), 2 * track.TRIM_FULL_SCALE + 1))}
    np.savez(path, **{key: value for key, value in arrays.items() if key not in drop})
    return str(path)


def test_nominal_sample_from_an_archive(tmp_path):
    print("model test: the nominal sample of an archive, 3.4 mV off on a 1 kOhm transfer, settles near code -22")
    data = nominal.read_archive(nominal_archive(tmp_path / "model.npz"))
    times, codes, trims = nominal.nominal(data, 100e-6, 1)
    assert codes[np.searchsorted(times, track.SEARCH_END * track.CLOCK_PERIOD)] == 3
    assert abs(codes[-1] + 22) <= 1 and abs(trims[-1]) <= 1


@pytest.mark.parametrize("drop, message", [({"trim_shifts_mv": 1}, "lacks trim_shifts_mv"), (None, "is missing")])
def test_bad_archive_fails(tmp_path, drop, message):
    path = nominal_archive(tmp_path / "model.npz", **drop) if drop else str(tmp_path / "absent.npz")
    with pytest.raises(ValueError, match=message):
        nominal.read_archive(path)


# Simulation output

def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="is missing"):
        spice.read_table(tmp_path / "absent.txt", 3)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency zt zt\n 1e5 1.0 0.0\n 1e6 nan-ish 0.0\n")
    with pytest.raises(spice.SimulationError, match="cannot be read"):
        spice.read_table(path, 3)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" frequency zt zt\n 1e5 1.0 0.0\n 1e6 1.0\n")
    with pytest.raises(spice.SimulationError, match="2 fields"):
        spice.read_table(path, 3)


def test_missing_value_fails():
    with pytest.raises(spice.SimulationError, match="0 times"):
        spice.read_value("output_offset = 1e-3\n", "trip_mv_0")


def test_garbled_value_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.read_value("trip_mv_0 = 1.2.3\n", "trip_mv_0")


def test_failed_measure_fails():
    log = "Error: measure  rise3  when(WHEN) : out of interval\ntrip_mv_3 = 1.2\n"
    with pytest.raises(spice.SimulationError, match="rise3"):
        spice.check_log(log, "comparator_mismatch")


def test_gmin_note_does_not_fail():
    spice.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "deck")


def test_bench_outside_signoff_fails():
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        bench.Corner({})


def test_header_without_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".option seed=1\n")
    netlist.write_text("* cells\n")
    corner = bench.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(spice.SimulationError, match="mismatch switch"):
        corner.mismatch_header(3)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    netlist.write_text("* cells\n")
    corner = bench.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(spice.SimulationError, match="temp"):
        corner.mismatch_header(3, -20)
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n")
    assert ".temp -20\n" in open(corner.mismatch_header(3, -20)).read()


COPIES = 4


def trip_logs(last_chop1="0.7"):
    """Logs of four copies with trips of -0.5 mV at chop 0 and 0.5 mV at chop 1, the last one changed."""
    logs = []
    for copy in range(COPIES):
        chop1 = last_chop1 if copy == COPIES - 1 else "0.5"
        logs.append(f"trip0_mv = -0.5\ntrip0_centre_mv = 0\ntrip1_centre_mv = 0\n"
                    + (f"trip1_mv = {chop1}\n" if chop1 is not None else ""))
    return logs


def test_trips_read_in_both_chop_states():
    trips0, trips1 = bench.trips_from_logs(trip_logs())
    assert trips0 == pytest.approx(np.full(COPIES, -0.5))
    assert trips1 == pytest.approx([0.5, 0.5, 0.5, 0.7])


@pytest.mark.parametrize("last_chop1, message", [
    (None, "copy 3: 'trip1_mv' appears 0 times"),
    ("0.7.1", "not a number"),
    ("12.2", "outside"),
    ("-12.2", "outside"),
])
def test_garbled_trips_fail(last_chop1, message):
    with pytest.raises(spice.SimulationError, match=message):
        bench.trips_from_logs(trip_logs(last_chop1))


def trim_logs(plus_step=0.3, minus_step=0.25, residual_ends=(0.05, -0.03), change=None):
    """Logs of the comparator copies on linear trims, one log a copy."""
    copies = []
    for copy in range(COPIES):
        zero, chopped_zero = 0.5 + 0.1 * copy, -0.4 - 0.1 * copy
        values = {"trip0_mv": zero, "trip1_mv": chopped_zero}
        for sign, step, residual in ((1, plus_step, residual_ends[0]), (-1, minus_step, residual_ends[1])):
            letter = "p" if sign > 0 else "m"
            for magnitude in bench.TRIM_CODES:
                values[f"trim_{letter}{magnitude}_mv"] = zero + sign * step * magnitude
            full = zero + sign * step * bench.TRIM_FULL_SCALE
            values[f"chop1_{letter}63_mv"] = zero + chopped_zero + 2 * residual - full
        values.update({name.replace("_mv", "_centre_mv"): value + 0.5 for name, value in list(values.items())})
        copies.append(values)
    if change:
        change(copies)
    return ["\n".join(f"{name} = {value}" for name, value in values.items()) + "\n" for values in copies]


def test_trim_steps_read_from_the_runs():
    print("model test: linear trims of 0.3 mV up and 0.25 mV down give their tables and figures")
    table, residual, figures = bench.trim_from_logs(trim_logs())
    codes = np.arange(-63, 64)
    for copy in range(COPIES):
        assert table[copy] == pytest.approx(np.where(codes > 0, 0.3, 0.25) * codes)
    assert residual[0, 126] == pytest.approx(0.05) and residual[0, 0] == pytest.approx(-0.03)
    assert residual[0, 63 + 21] == pytest.approx(0.05 / 3) and residual[0, 63] == 0
    assert figures["trim_step_min_mv"] == pytest.approx(0.25)
    assert figures["trim_step_max_mv"] == pytest.approx(0.3)
    assert figures["trim_range_min_mv"] == pytest.approx(15.75)
    assert figures["trim_add_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["trim_residual_shift_mv"] == pytest.approx(0.05)

    # the worst residual in the other order
    assert bench.trim_from_logs(trim_logs(residual_ends=(0.03, -0.06)))[2]["trim_residual_shift_mv"] == \
        pytest.approx(0.06)


def drop(copy, name):
    return lambda copies: copies[copy].pop(name)


def set_value(copy, name, value):
    return lambda copies: copies[copy].__setitem__(name, value)


def shift_bit(copy, name, by):
    return lambda copies: copies[copy].__setitem__(name, copies[copy][name] + by)


@pytest.mark.parametrize("change, message", [
    (drop(2, "trim_m8_mv"), "copy 2: 'trim_m8_mv' appears 0 times"),
    (drop(3, "chop1_p63_mv"), "0 times"),
    (set_value(1, "trim_p2_mv", "0.8.1"), "not a number"),
    (shift_bit(1, "trim_m63_mv", 0.55), "more than 2 steps, so the bits do not add"),
    (shift_bit(2, "trim_p16_centre_mv", 3.1), "copy 2: the trim_p16 trip reads .* outside"),
    (drop(0, "chop1_m63_centre_mv"), "0 times"),
])
def test_garbled_trim_runs_fail(change, message):
    with pytest.raises(spice.SimulationError, match=message):
        bench.trim_from_logs(trim_logs(change=change))


def test_trim_step_the_wrong_way_is_reported(capsys):
    print("model test: a carry read 0.1 mV the wrong way is reported and kept in the table")
    def carry_low(copies):
        shift_bit(3, "trim_p32_mv", -0.4)(copies)
        shift_bit(3, "trim_p63_mv", -0.4)(copies)

    _, _, figures = bench.trim_from_logs(trim_logs(change=carry_low))
    assert "copy 3 moves its chop-0 trip by -0.1 mV from trim code 31 to 32" in capsys.readouterr().out
    assert figures["trim_step_min_mv"] == pytest.approx(-0.1)
    assert figures["trim_nonmonotonic_copies"] == 1


def test_comparator_with_no_trim_fails():
    print("model test: a comparator that ignores its trim, or trims the wrong way, stops the model")
    with pytest.raises(spice.SimulationError, match="reads no trim"):
        bench.trim_from_logs(trim_logs(plus_step=0.0, minus_step=0.0))
    with pytest.raises(spice.SimulationError, match="lowers the chop-0 trip"):
        bench.trim_from_logs(trim_logs(plus_step=-0.3, minus_step=-0.25))


def test_trim_deck_predicts_every_code():
    assert bench.predicted_centre(-16) == "($trip0) + 2 * (($trim_m8) - ($trip0))"
    assert bench.predicted_centre(63, chop=1) == "0 - ($trim_p63)"
    assert bench.trim_sources(-21)[0] == "alter @vtsign[dc] = 0"
    assert [line.endswith("$&vhigh") for line in bench.trim_sources(-21)[1:]] == [True, False, True, False, True, False]


def test_each_pass_predicts_from_trips_read_before():
    print("model test: every prediction of the comparator deck names a trip that an earlier pass read")
    read = set()
    for label, chop, code in bench.comparator_plan():
        if label not in ("trip0", "trip1"):
            assert set(re.findall(r"\$(\w+)\b", bench.predicted_centre(code, chop))) <= read
        read.add(label)
    assert len(read) == 18


def test_successive_approximation_reaches_its_resolution():
    assert bench.sar_decisions(bench.WIDE_HALF_MV) == 9
    assert bench.sar_decisions(bench.NARROW_HALF_MV) == 7
    assert bench.NARROW_HALF_MV / 2 / 2**(bench.sar_decisions(bench.NARROW_HALF_MV) - 1) <= bench.SAR_RESOLUTION_MV


# A clocked comparator of known trips: 1.234 mV with chop 0, 0.3 mV a step of positive trim and
# 0.25 mV of negative trim, and a residual of 0.1 mV. It holds its decision while the clock is high.
KNOWN_COMPARATOR = """.subckt comparator vdd vss clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q
Bcode code 0 V = (v(tsign) > 0.9 ? 1 : -1) * ((v(t5) > 0.9) * 32 + (v(t4) > 0.9) * 16 + (v(t3) > 0.9) * 8
+ + (v(t2) > 0.9) * 4 + (v(t1) > 0.9) * 2 + (v(t0) > 0.9))
Btrip0 trip0 0 V = 1.234e-3 + (v(code) > 0 ? 0.3e-3 : 0.25e-3) * v(code)
Btrip1 trip1 0 V = -v(trip0) + 0.2e-3
Bdecide raw 0 V = v(chop) > 0.9 ? (v(inp) - v(inn) > v(trip1) ? 0 : 1.8) : (v(inp) - v(inn) > v(trip0) ? 1.8 : 0)
Btrack track 0 V = 1.8 - v(clk)
Shold raw held track 0 sample
Chold held 0 1p
Bq q 0 V = v(held)
.model sample sw vt=0.9 vh=0.05 ron=10 roff=1e13
.ends comparator
"""


def test_comparator_runs_read_a_known_trim(tmp_path):
    print("model test: the comparator deck reads a known comparator's trips and trim steps to 0.05 mV")
    if not any(os.access(os.path.join(folder, "ngspice"), os.X_OK)
               for folder in os.environ.get("PATH", "").split(os.pathsep)):
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    netlist.write_text(KNOWN_COMPARATOR)
    corner = bench.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(tmp_path)})
    logs = [spice.run(bench.comparator_deck(corner, seed), corner.folder) for seed in (11, 12)]
    trips, chopped = bench.trips_from_logs(logs + [spice.run(bench.comparator_deck(corner, 16, trim=False),
                                                             corner.folder)])
    assert trips == pytest.approx(np.full(3, 1.234), abs=0.03)
    assert chopped == pytest.approx(np.full(3, -1.034), abs=0.03)
    table, residual, figures = bench.trim_from_logs(logs)
    codes = np.arange(-63, 64)
    bits = np.array([bin(abs(code)).count("1") for code in codes])
    assert np.all(np.abs(table[1] - np.where(codes > 0, 0.3, 0.25) * codes) <= 2 * bench.SAR_RESOLUTION_MV * (bits + 1))
    assert figures["trim_step_min_mv"] == pytest.approx(0.25, abs=0.06)
    assert figures["trim_step_max_mv"] == pytest.approx(0.3, abs=0.06)
    assert figures["trim_residual_shift_mv"] < 0.03


COMPARATOR_WITH_TRIM = """.subckt comparator vdd vss clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q
{devices}
.ends comparator
"""


@pytest.mark.parametrize("devices, message", [
    ("R1 inp filt_p 1\nR2 inn filt_n 1", "inputs tsign, t5, t4, t3, t2, t1, t0"),
    ("R1 inp filt_p 1\nR2 inn filt_n 1\nX1 d tsign t5 t4 t3 t2 t1 trim", "inputs t0,"),
])
def test_comparator_without_trim_fails(tmp_path, devices, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COMPARATOR_WITH_TRIM.format(devices=devices))
    with pytest.raises(spice.SimulationError, match=message):
        bench.check_trim_inputs(str(netlist))


def test_comparator_with_trim_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COMPARATOR_WITH_TRIM.format(devices="X1 d tsign t5 t4 t3 t2 t1 t0 trim"))
    bench.check_trim_inputs(str(netlist))


@pytest.mark.parametrize("log, message", [
    ("filter_tau_s = 1.0e-6\n", "0 times"),
    ("filter_tau_s = 1.0e-6\nfilter_settled_mv = 4.2\n", "settles at"),
    ("filter_tau_s = -3e-9\nfilter_settled_mv = 10\n", "cannot be read"),
    ("filter_tau_s = 1.0e-6s\nfilter_settled_mv = 10\n", "not a number"),
])
def test_garbled_filter_run_fails(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        bench.tau_from_log(log)


def test_filter_time_constant_is_read():
    assert bench.tau_from_log("filter_tau_s = 1.05e-6\nfilter_settled_mv = 9.99\n") == pytest.approx(1.05e-6)


@pytest.mark.parametrize("cell, message", [
    (".subckt comparator vdd vss clk en chop avg inp inn q\nR1 inp filt_p 1\n.ends comparator\n", "filt_n"),
    (".subckt bias vdd vss\n.ends bias\n", "no comparator"),
])
def test_comparator_without_filter_nodes_fails(tmp_path, cell, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell)
    with pytest.raises(spice.SimulationError, match=message):
        bench.check_filter_nodes(str(netlist))


def test_comparator_with_filter_nodes_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT comparator a b\nR1 a filt_p 1\nR2 b filt_n 1\n.ENDS\n")
    bench.check_filter_nodes(str(netlist))


@pytest.mark.parametrize("line", ["X1 a 0 nothere", "print v(nowhere)"])
def test_ngspice_failure_is_reported(tmp_path, line):
    if not any(os.access(os.path.join(folder, "ngspice"), os.X_OK)
               for folder in os.environ.get("PATH", "").split(os.pathsep)):
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "broken.sp"
    circuit, command = (line, "") if line.startswith("X") else ("", line)
    deck.write_text(f"broken\nR1 a 0 1k\n{circuit}\n.control\nop\n{command}\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(str(deck), str(tmp_path))


FAKE_NGSPICE = """#!/bin/sh
{body}
"""


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such vector level'\nexit 1", "exited with status 1"),
    ("echo 'trip0_mv = 1.2.3'\necho 'trip0_centre_mv = 0'", "not a number"),
    ("echo 'Note: Simulation executed from .control section'", "appears 0 times"),
])
def test_failed_or_garbled_simulation_fails_the_bench(tmp_path, body, message):
    print(f"model test: the bench stops with no figure when ngspice gives '{body.splitlines()[0]}'")
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(body=body))
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    netlist.write_text(COMPARATOR_WITH_TRIM.format(devices="R1 inp filt_p 1\nR2 inn filt_n 1\n"
                                                            "X1 d tsign t5 t4 t3 t2 t1 t0 trim"))
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ.get('PATH', '')}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "model: error" in result.stderr and re.search(message, result.stderr)
    assert not re.search(r"(?m)^\w+ = ", result.stdout)
