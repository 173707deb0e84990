# Model tests

import os

import numpy as np
import pytest

from model import bench, eye, noise, search, spice, transfer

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
