"""Tests of the trim bench's search and figures, on a behavioural comparator."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "comparator_trim.sp")

# q follows the input against a trip set by the trim code, as the cell's chop 0 trip does
STUB = """
.subckt comparator vdd vss clk en chop avg tsign t5 t4 t3 t2 t1 t0 inp inn q
.param half = {vdd / 2}
Bcode code vss V = (v(tsign) > {half} ? 1 : -1) * ((v(t5) > {half}) * 32 + (v(t4) > {half}) * 16
+ + (v(t3) > {half}) * 8 + (v(t2) > {half}) * 4 + (v(t1) > {half}) * 2 + (v(t0) > {half}))
Btrip trip vss V = OFFSET + STEP * v(code) + (v(code) >= 32) * HIGH_ERROR - (v(code) <= -32) * LOW_ERROR
Bq q vss V = v(inp, inn) > v(trip) ? {vdd} : 0
.ends comparator
"""


def run_bench(tmp_path, step=0.3e-3, offset=0.2e-3, high_error=0.0, low_error=0.0):
    """Run the bench on the stub and return its figures and error lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(DECK) as handle:
        bench = handle.read().split("\n", 1)[1]
    stub = (STUB.replace("OFFSET", repr(offset)).replace("STEP", repr(step))
            .replace("HIGH_ERROR", repr(high_error)).replace("LOW_ERROR", repr(low_error)))
    deck = tmp_path / "trim.sp"
    deck.write_text("trim bench on a stub\n.param vdd=1.8\n" + stub + bench)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(trim_\w+) = (\S+)$", result.stdout, re.M)}
    errors = re.findall(r"^error: .*$", result.stdout, re.M)
    return figures, errors


def test_even_trim_gives_its_step_and_range(tmp_path):
    print("running the bench on an even 0.3 mV trim")
    figures, errors = run_bench(tmp_path)
    assert errors == []
    assert figures["trim_trip_zero_mv"] == pytest.approx(0.2, abs=0.02)
    assert figures["trim_step_mean_mv"] == pytest.approx(0.3, abs=0.001)
    assert figures["trim_step_min_mv"] == pytest.approx(0.3, abs=0.02)
    assert figures["trim_step_max_mv"] == pytest.approx(0.3, abs=0.02)
    assert figures["trim_range_pos_mv"] == pytest.approx(18.9, abs=0.03)
    assert figures["trim_range_neg_mv"] == pytest.approx(18.9, abs=0.03)
    assert figures["trim_dnl_worst_lsb"] < 0.07


@pytest.mark.parametrize("high_error, low_error", [(0.15e-3, 0.0), (0.0, 0.15e-3)])
def test_heavy_top_bit_shows_at_its_carry_on_either_side(tmp_path, high_error, low_error):
    print(f"running the bench with the top bit 0.15 mV heavy, {high_error} up, {low_error} down")
    figures, errors = run_bench(tmp_path, high_error=high_error, low_error=low_error)
    assert errors == []
    mean = (2 * 18.9 + 0.15) / 126
    assert figures["trim_step_mean_mv"] == pytest.approx(mean, abs=0.001)
    assert figures["trim_step_max_mv"] == pytest.approx(0.45, abs=0.02)
    assert figures["trim_dnl_worst_lsb"] == pytest.approx(0.45 / mean - 1, abs=0.07)


def test_reversed_trim_gives_negative_range_and_steps(tmp_path):
    print("running the bench on a trim of the wrong sign")
    figures, errors = run_bench(tmp_path, step=-0.3e-3)
    assert errors == []
    assert figures["trim_range_pos_mv"] == pytest.approx(-18.9, abs=0.03)
    assert figures["trim_range_neg_mv"] == pytest.approx(-18.9, abs=0.03)
    assert figures["trim_step_max_mv"] < 0


def test_trip_outside_the_search_prints_no_figure(tmp_path):
    print("running the bench on a trim too large for its search")
    figures, errors = run_bench(tmp_path, step=0.7e-3)
    assert errors
    assert figures == {}


def test_trip_off_the_line_prints_no_figure(tmp_path):
    print("running the bench with one carry far off the line through the ends")
    figures, errors = run_bench(tmp_path, high_error=2e-3)
    assert any("lies outside its search" in line for line in errors)
    assert figures == {}
