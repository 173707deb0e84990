# Model tests

import os

import numpy as np
import pytest

from model import bench, eye, noise, search, spice, track, transfer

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


# Refinement and tracking

def ideal_chip(offsets_mv, comparator_offsets_mv, shifts=None):
    """Samples on the ideal 1 mV DAC, with chop-0 trips at -e and chop-1 trips at +e, and no noise."""
    offsets = np.atleast_1d(np.asarray(offsets_mv, dtype=float))
    offset = np.broadcast_to(np.asarray(comparator_offsets_mv, dtype=float), offsets.shape)
    shifts = track.signed_shifts(ideal_steps()) if shifts is None else shifts
    return track.Chip(offsets, -offset, offset, shifts, 0.0, 1e-6, np.random.default_rng(1))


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


def test_vector_search_matches_the_bitwise_search():
    print("model test: the noiseless search of 200 samples ends on the codes of the bitwise search")
    offsets = search.draw(0.0, 30.0, 200, 7)
    trips = search.draw(0.0, 2.0, 200, 8)
    chip = ideal_chip(offsets, 0.0)
    chip.trips = (trips, -trips)
    track.run_search(chip)
    for offset, trip, code in zip(offsets, trips, chip.code):
        sign, magnitude, _ = search.calibrate(offset, trip, ideal_steps())
        assert code == (magnitude if sign else -magnitude)


@pytest.mark.parametrize("offset, comparator_offset, search_code, code, offset_lsb", [
    (20.3, 2.0, 22, 21, 2),
    (-20.3, -2.0, -22, -21, 2),
    (20.3, -2.0, 18, 21, 2),
    (-20.3, 2.0, -18, -21, 2),
    (0.4, 0.0, 0, 1, 0),
])
def test_refinement_holds_the_chopped_midpoint(offset, comparator_offset, search_code, code, offset_lsb):
    print(f"model test: {offset} mV with a {comparator_offset} mV comparator ends at {code}, "
          f"offset {offset_lsb} LSB")
    chip = ideal_chip(offset, comparator_offset)
    sign = track.run_search(chip)
    assert chip.code[0] == search_code
    assert track.refine(chip, sign)[0] == offset_lsb
    assert chip.code[0] == code
    assert abs(chip.output()[0]) <= 1.0


@pytest.mark.parametrize("offset, end", [(80.0, 63), (-80.0, -63)])
def test_refinement_stops_at_the_clamp(offset, end):
    print(f"model test: an offset of {offset} mV holds the code at {end}")
    chip = ideal_chip(offset, 0.5)
    track.refine(chip, track.run_search(chip))
    assert chip.code[0] == end
    assert chip.clamped[0]


def run_votes(loop, chip, results):
    """Act on a list of results, each UP, DOWN or ZONE, and return the code after each."""
    votes = {"UP": (True, True), "DOWN": (False, False), "ZONE": (True, False)}
    codes = []
    for result in results:
        above_chop0, above_chop1 = votes[result]
        loop.act(chip, np.array([above_chop0]), np.array([above_chop1]))
        codes.append(int(chip.code[0]))
    return codes


@pytest.mark.parametrize("up, end", [(True, 63), (False, -63)])
def test_tracking_clamps_and_never_wraps(up, end):
    print(f"model test: acquisition strides of 8 with no doubling, then the clamp at {end}")
    chip = ideal_chip(0.0, 0.0)
    loop = track.Loop(np.zeros(1, dtype=int))
    codes = run_votes(loop, chip, ["UP" if up else "DOWN"] * 9)
    sign = 1 if up else -1
    assert codes == [sign * code for code in (8, 16, 24, 32, 40, 48, 56, 63, 63)]
    assert chip.clamped[0]


def test_reversal_halves_the_stride():
    print("model test: reversals after strides of 8 halve them to 4, 2 and 1")
    chip = ideal_chip(0.0, 0.0)
    loop = track.Loop(np.zeros(1, dtype=int))
    codes = run_votes(loop, chip, ["UP", "UP", "DOWN", "UP", "DOWN", "DOWN"])
    assert codes == [8, 16, 12, 14, 13, 12]
    assert loop.stride[0] == 1
    assert not loop.acquired[0]


def test_lone_outside_result_waits_for_its_confirmation():
    print("model test: a centred loop moves only on a second outside result in the same direction")
    chip = ideal_chip(0.0, 0.0)
    chip.code = np.array([30])
    loop = track.Loop(np.zeros(1, dtype=int), acquired=True)
    codes = run_votes(loop, chip, ["UP", "ZONE", "UP", "DOWN", "UP", "UP"])
    assert codes == [30, 30, 30, 30, 30, 31]
    assert loop.moved[0] and not loop.pending[0]

    # a moved loop needs no confirmation
    assert run_votes(loop, chip, ["UP"]) == [32]


def test_zone_after_an_undo_parks_and_owes_the_offset():
    print("model test: a zone result after an undo parks on the edge at stride 1 and owes 2 LSB")
    chip = ideal_chip(0.0, 0.0)
    chip.code = np.array([10])
    loop = track.Loop(np.array([2]))
    codes = run_votes(loop, chip, ["UP", "ZONE"])
    assert codes == [18, 10]
    assert loop.stride[0] == 4 and loop.undone[0]
    codes = run_votes(loop, chip, ["ZONE"])
    assert codes == [10]
    assert loop.stride[0] == 1 and loop.acquired[0] and not loop.undone[0]
    assert loop.owed[0] == 2
    assert run_votes(loop, chip, ["ZONE", "ZONE", "ZONE"]) == [11, 12, 12]


def test_downward_undo_owes_downward():
    chip = ideal_chip(0.0, 0.0)
    chip.code = np.array([-10])
    loop = track.Loop(np.array([1]))
    assert run_votes(loop, chip, ["DOWN", "ZONE", "ZONE", "ZONE", "ZONE"]) == [-18, -10, -10, -11, -11]


@pytest.mark.parametrize("comparator_offset", [2.6, -2.6])
def test_owed_moves_bring_the_mean_to_the_zone_centre(comparator_offset):
    print(f"model test: a confirmed step into a {comparator_offset} mV dead zone owes 2 LSB to its centre")
    # start 0.3 LSB above the zone, whose centre is at code 29.9
    chip = ideal_chip(29.9, comparator_offset)
    chip.code = np.array([27])
    loop = track.Loop(np.array([2]), acquired=True)
    codes = []
    for _ in range(7):
        level = chip.output()
        loop.act(chip, level > chip.trips[0], level > chip.trips[1])
        codes.append(int(chip.code[0]))
    assert codes == [27, 28, 28, 29, 30, 30, 30]


def test_imbalance_of_a_flat_transfer():
    print("model test: 50 mV of swing moves the centre 0.5 mV per percent of ones density")
    assert track.imbalance_mv_per_pct(FREQUENCY, FLAT, 1e-6) == pytest.approx(0.5, rel=0.02)


def test_emulation_gives_every_figure():
    print("model test: 20 samples through the whole emulation give finite figures")
    offsets = search.draw(0.0, 2.0, 20, 3)
    trips = search.draw(0.0, 1.5, 20, 4)
    figures = track.emulate(offsets, trips, -trips, np.zeros(20), ideal_steps(), FREQUENCY, FLAT,
                            0.0, 1e-6, 5)
    assert set(figures) == {
        "refine_worst_mv", "track_acquire_us", "track_centre_worst_mv", "track_wander_lsb",
        "clamp_samples", "track_dark_ramp_centre_mv", "track_drift_centre_mv",
        "imbalance_centre_mv_per_pct", "range_codes_worst",
    }
    assert all(np.isfinite(value) for value in figures.values())
    assert figures["refine_worst_mv"] <= 1.0
    mean_current = np.mean(eye.photodiode_current(np.array(track.prbs7(127)))[1])
    search_codes = [abs(search.calibrate(offset, trip, ideal_steps())[1]) for offset, trip in zip(offsets, trips)]
    assert figures["range_codes_worst"] == pytest.approx(
        max(search_codes) + (mean_current + track.DARK_CURRENT) * 1e3 / 1e-3, abs=1)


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


def trip_log(chop1_value="0.5"):
    lines = [f"trip0_mv_{copy} = -0.5" for copy in range(bench.COMPARATOR_COPIES)]
    lines += [f"trip1_mv_{copy} = {chop1_value}" for copy in range(bench.COMPARATOR_COPIES - 1)]
    return "\n".join(lines) + "\n"


def test_trips_read_in_both_chop_states():
    trips0, trips1 = bench.trips_from_log(trip_log() + f"trip1_mv_{bench.COMPARATOR_COPIES - 1} = 0.7\n")
    assert trips0 == pytest.approx(np.full(bench.COMPARATOR_COPIES, -0.5))
    assert trips1[-1] == pytest.approx(0.7)


@pytest.mark.parametrize("log, message", [
    (trip_log(), "0 times"),
    (trip_log() + f"trip1_mv_{bench.COMPARATOR_COPIES - 1} = 0.7.1\n", "not a number"),
])
def test_garbled_trips_fail(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        bench.trips_from_log(log)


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
