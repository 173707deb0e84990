# artia datasheet plots

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import LineCollection

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, eye, transfer  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from link_eye import EyeError, read_wave  # noqa: E402

CONFIG = "signoff/artia.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
MODEL_RUNS = ROOT / "build" / "signoff" / "artia.sim.model" / "spec" / "model"
CALIBRATION_RUNS = ROOT / "build" / "signoff" / "artia.sim.calibration" / "spec" / "calibration"
TRACK_RUNS = ROOT / "build" / "signoff" / "artia.sim.track" / "spec" / "track"
DOC = ROOT / "doc"

MODEL_KEYS = ("frequency", "core", "model", "input_density", "supply_frequency", "supply", "ripple_gain",
              "output_sigma")
MODEL_FIGURES = ("bw_core_mhz", "bw_model_mhz", "ripple_gain_db", "eye_mv")
WAVE_COLUMNS = ["time", "vdiff", "signed_code", "v(done)", "v(chop)", "v(avg)"]
TRACK_CODE_COLUMNS = ["time", "signed_code", "v(cmp_en)", "v(chop)"]
CALIBRATION_FIGURES = ("done_cycle", "offset_after_mv", "offset_fine_mv", "search_code", "final_code")
TRACK_FIGURES = ("centre_mv", "eye_mv", "errors", "code_low", "code_high")
CALIBRATION_SAMPLES = 5
PATTERN_PERIOD = 127 * 2.5e-9
EXTRACTED_MARK = "* tia_core, extracted by Magic"

SIZE = (6.4, 4.0)
DPI = 100
CALIBRATION_START = 600e-9


class PlotError(Exception):
    pass


def commit_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise PlotError(f"git status failed: {status.stderr.strip()}")
    label = f"commit {head.stdout.strip()}"
    return label + " + changes" if status.stdout.strip() else label


# Simulation runs

def simulate(bench_name, corner, expected, *options):
    """Run one bench through signoff, echo its output and return its figures."""
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner, *options]
    print(f"plots: {' '.join(command)}", flush=True)
    started = time.monotonic()
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            lines.append(line.rstrip("\n"))
            print(f"  {lines[-1]}", flush=True)
    if run.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited with status {run.returncode}")
    print(f"plots: {bench_name} at {corner} took {time.monotonic() - started:.0f} s", flush=True)

    # read the summary line that signoff prints for the run
    prefix = f"{bench_name} {corner}: "
    summaries = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if len(summaries) != 1:
        raise PlotError(f"{bench_name} at {corner} printed {len(summaries)} figure lines, expected one")
    figures = {}
    for item in summaries[0].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if not match:
            raise PlotError(f"{bench_name} at {corner}: cannot read figure {item!r}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise PlotError(f"{bench_name} at {corner} printed no {', '.join(missing)}")
    return figures


def read_log_figures(path, expected):
    """Figures that a run printed as 'name = number' in its log."""
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in expected:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path.relative_to(ROOT)}: cannot read {line.strip()!r}")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise PlotError(f"{path.relative_to(ROOT)} holds no {', '.join(missing)}")
    return figures


def read_columns(path, columns):
    """A wrdata table whose header must name exactly the given columns."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing after the run")
    with open(path) as handle:
        names = handle.readline().split()
    if names != columns:
        raise PlotError(f"{path.relative_to(ROOT)} has columns {names}, expected {columns}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(columns) or len(table) < 2:
        raise PlotError(f"{path.relative_to(ROOT)} holds no usable waveform")
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path.relative_to(ROOT)} holds values that are not finite")
    return dict(zip(columns, table.T))


def check_extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells.relative_to(ROOT)} is missing")
    if EXTRACTED_MARK not in cells.read_text():
        raise PlotError(f"{cells.relative_to(ROOT)} holds no extracted tia_core, so the curves cannot be "
                        "labelled as the extracted core")


def run_model(corner):
    # Read each corner before the next one runs, because signoff clears the bench's spec folder
    # on every run.
    folder = MODEL_RUNS / corner
    shutil.rmtree(folder, ignore_errors=True)
    figures = simulate("model", corner, MODEL_FIGURES)
    check_extracted(folder)
    path = folder / "model.npz"
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing after the run")
    with np.load(path) as archive:
        missing = [key for key in MODEL_KEYS if key not in archive.files]
        if missing:
            raise PlotError(f"{path.relative_to(ROOT)} lacks {', '.join(missing)}")
        data = {key: np.array(archive[key]) for key in MODEL_KEYS}
    for key, value in data.items():
        if not np.all(np.isfinite(value)):
            raise PlotError(f"{path.relative_to(ROOT)}: {key} holds values that are not finite")
    return data, figures


def run_calibration():
    # Run a few mismatch samples and show the first in which the search keeps bits and the
    # refinement moves the code, because a run without mismatch shows neither.
    shutil.rmtree(CALIBRATION_RUNS, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "calibration", "--corner", "tt", "--samples", str(CALIBRATION_SAMPLES)]
    print(f"plots: {' '.join(command)}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print("\n".join(f"  {line}" for line in run.stdout.splitlines()), flush=True)
    if run.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited with status {run.returncode}")
    for sample in range(1, CALIBRATION_SAMPLES + 1):
        folder = CALIBRATION_RUNS / f"tt_sample_{sample}"
        figures = read_log_figures(folder / "run.log", CALIBRATION_FIGURES)
        if figures["search_code"] != 0 and figures["final_code"] != figures["search_code"]:
            check_extracted(folder)
            return read_columns(folder / "calibration_wave.txt", WAVE_COLUMNS), figures, sample
    raise PlotError(f"none of {CALIBRATION_SAMPLES} samples keeps a bit and moves the code in the refinement")


def run_track():
    shutil.rmtree(TRACK_RUNS, ignore_errors=True)
    figures = simulate("track", "tt", TRACK_FIGURES)
    folder = TRACK_RUNS / "tt"
    check_extracted(folder)
    code = read_columns(folder / "track_code.txt", TRACK_CODE_COLUMNS)
    # the eye script reads this file as plain columns, so it has no header
    times, values = read_wave(str(folder / "track_wave.txt"))
    wave = {"time": times, "vdiff": values}
    return code, wave, figures


# Figure helpers

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size_kb = path.stat().st_size / 1024
    if size_kb >= 100:
        raise PlotError(f"{path.relative_to(ROOT)} is {size_kb:.0f} kB, over 100 kB")
    print(f"plots: wrote {path.relative_to(ROOT)} ({size_kb:.0f} kB)", flush=True)


def at_frequency(frequency, values, target):
    return np.interp(np.log10(target), np.log10(frequency), values)


def db(values):
    return 20 * np.log10(np.abs(values))


# Plots

def plot_transimpedance(runs, footer, report):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        data = runs[corner]
        axis.semilogx(data["frequency"], db(data["core"]), color=COLORS[corner], label=f"{corner}, extracted core")
    tt = runs["tt"]
    axis.semilogx(tt["frequency"], db(tt["model"]), color=COLORS["tt"], linestyle="--", label="tt, model")
    axis.set_xlim(1e6, 1e10)
    axis.set_ylim(30, 75)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|Zt| (dBOhm)")
    axis.set_title("Closed-loop differential transimpedance")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    save(figure, "zt_corners.png", footer)

    for corner in CORNERS:
        data = runs[corner]
        zt = at_frequency(data["frequency"], db(data["core"]), 1e6)
        bandwidth = transfer.bandwidth(data["frequency"], data["core"]) / 1e6
        report.append(f"zt_corners.png: {corner} extracted core, {zt:.2f} dBOhm at 1 MHz, "
                      f"-3 dB bandwidth {bandwidth:.1f} MHz (run printed {data['figures']['bw_core_mhz']:.1f})")
    bandwidth = transfer.bandwidth(tt["frequency"], tt["model"]) / 1e6
    report.append(f"zt_corners.png: tt model, -3 dB bandwidth {bandwidth:.1f} MHz "
                  f"(run printed {tt['figures']['bw_model_mhz']:.1f})")


def plot_noise(runs, footer, report):
    figure, (axis,) = new_figure()
    highest = 0
    for corner in CORNERS:
        data = runs[corner]
        density = data["input_density"] * 1e12
        axis.semilogx(data["frequency"], density, color=COLORS[corner], label=f"{corner}, extracted core")
        shown = (data["frequency"] >= 1e6) & (data["frequency"] <= 1e9)
        highest = max(highest, density[shown].max())
    axis.set_xlim(1e6, 1e9)
    axis.set_ylim(0, highest * 1.15)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise current (pA/rtHz)")
    axis.set_title("Input-referred noise current density")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, "input_noise.png", footer)

    for corner in CORNERS:
        data = runs[corner]
        density = data["input_density"] * 1e12
        low = at_frequency(data["frequency"], density, 10e6)
        high = at_frequency(data["frequency"], density, 300e6)
        report.append(f"input_noise.png: {corner} extracted core, {low:.2f} pA/rtHz at 10 MHz, "
                      f"{high:.2f} pA/rtHz at 300 MHz")


def plot_supply(runs, footer, report):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        data = runs[corner]
        frequency = data["supply_frequency"]
        axis.semilogx(frequency, db(data["supply"]), color=COLORS[corner], label=f"{corner}, extracted core")

        # read the magnitude on a log frequency axis, as the bench does
        ripple_db = 20 * np.log10(at_frequency(frequency, np.abs(data["supply"]), bench.RIPPLE_HZ))
        axis.plot(bench.RIPPLE_HZ, ripple_db, marker="o", color=COLORS[corner], markersize=5)
        report.append(f"supply_rejection.png: {corner} extracted core, worst sample, {ripple_db:.1f} dB at "
                      f"{bench.RIPPLE_HZ / 1e6:.0f} MHz (run printed {data['figures']['ripple_gain_db']:.1f})")
    axis.axvline(bench.RIPPLE_HZ, color="0.6", linestyle=":", linewidth=1)
    axis.text(bench.RIPPLE_HZ * 1.08, 0.03, f"{bench.RIPPLE_HZ / 1e6:.0f} MHz", transform=axis.get_xaxis_transform(),
              fontsize=8, color="0.4")
    axis.set_xlim(1e6, 1e10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply to differential output (dB)")
    axis.set_title(f"Supply rejection, worst of {len(bench.AMPLIFIER_SEEDS)} mismatch samples")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, "supply_rejection.png", footer)


def rise_time(time_s, signal, name):
    threshold = signal.max() / 2
    if signal.max() <= 0 or not np.any(signal > threshold):
        raise PlotError(f"{name} never rises")
    return time_s[np.argmax(signal > threshold)]


def plot_calibration(wave, figures, sample, footer, report):
    time_s = wave["time"]
    done_ns = rise_time(time_s, wave["v(done)"], "v(done) in calibration_wave.txt") * 1e9
    refined_ns = rise_time(time_s, wave["v(avg)"], "v(avg) in calibration_wave.txt") * 1e9

    shown = time_s >= CALIBRATION_START
    if shown.sum() < 2:
        raise PlotError(f"calibration_wave.txt ends before {CALIBRATION_START * 1e9:.0f} ns")
    time_ns = time_s[shown] * 1e9
    figure, (upper, lower) = new_figure(rows=2)
    upper.plot(time_ns, wave["vdiff"][shown] * 1e3, color="tab:blue", label="whole circuit, extracted core")
    upper.set_ylabel("Output (mV)")
    upper.set_title(f"Search and refinement at tt, track high, mismatch sample {sample}")
    lower.step(time_ns, wave["signed_code"][shown], where="post", color="tab:orange", label="signed code")
    lower.set_ylabel("Signed code")
    lower.set_xlabel("Time (ns)")
    for axis in (upper, lower):
        axis.axvline(done_ns, color="0.3", linestyle="--", linewidth=1, label="search done")
        axis.axvline(refined_ns, color="tab:green", linestyle=":", linewidth=1, label="refinement done")
        axis.grid(True, alpha=0.3)
    upper.legend(fontsize=7, loc="upper right")
    lower.legend(fontsize=7, loc="upper right")
    lower.set_xlim(time_ns[0], time_ns[-1])
    save(figure, "calibration.png", footer)

    report.append(f"calibration.png: sample {sample}, search code {int(figures['search_code'])} done at "
                  f"{done_ns:.1f} ns (cycle {figures['done_cycle']:.2f}), offset in cycle 16 "
                  f"{figures['offset_after_mv']:.3g} mV, refinement done at {refined_ns:.1f} ns, final code "
                  f"{int(figures['final_code'])}, offset in cycle 64 {figures['offset_fine_mv']:.3g} mV")


def plot_track(code, wave, figures, footer, report):
    # take the output's mean over each pattern period, which is the eye's centre
    time_s, vdiff = wave["time"], wave["vdiff"]
    start = 0.9e-6
    periods = int((time_s[-1] - start) // PATTERN_PERIOD)
    if periods < 2:
        raise PlotError("track_wave.txt holds fewer than two pattern periods")
    edges = start + np.arange(periods + 1) * PATTERN_PERIOD
    centres = [np.mean(vdiff[(time_s >= low) & (time_s < high)]) for low, high in zip(edges[:-1], edges[1:])]

    figure, (upper, lower) = new_figure(rows=2)
    upper.plot(time_s * 1e6, vdiff * 1e3, color="tab:blue", linewidth=0.3, alpha=0.5, label="output")
    upper.step(edges[:-1] * 1e6, np.array(centres) * 1e3, where="post", color="black",
               label="mean over each pattern period")
    upper.set_ylabel("Output (mV)")
    upper.set_title("Tracking in 0 to 50 uA PRBS7 at tt, clock 50.125 ns")
    lower.step(code["time"] * 1e6, code["signed_code"], where="post", color="tab:orange", label="signed code")
    lower.plot(code["time"] * 1e6, code["signed_code"].min() - 1 + code["v(cmp_en)"] / code["v(cmp_en)"].max(),
               color="0.4", linewidth=0.8, label="cmp_en")
    lower.set_ylabel("Signed code")
    lower.set_xlabel("Time (us)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    lower.set_xlim(0.6, time_s[-1] * 1e6)
    upper.set_xlim(0.6, time_s[-1] * 1e6)
    save(figure, "tracking.png", footer)
    report.append(f"tracking.png: code {int(figures['code_low'])} to {int(figures['code_high'])}, centre "
                  f"{figures['centre_mv']:.3g} mV, eye {figures['eye_mv']:.4g} mV, {int(figures['errors'])} errors")


def plot_eye(data, footer, report):
    bits, time_s, output, sample, opening = eye.worst_ripple(
        data["frequency"], data["model"], float(data["ripple_gain"]), bench.RIPPLE_HZ, bench.RIPPLE_PP)
    clean = eye.through(data["frequency"], data["model"], time_s, eye.photodiode_current(bits)[1])
    eye_mv = (opening - 2 * eye.Q_1E12 * float(data["output_sigma"])) * 1e3

    # find the phase at which the clean edges cross the middle level
    per_bit = eye.SAMPLES_PER_BIT
    rows = clean.reshape(len(bits), per_bit)
    middle_level = (rows[bits == 1, sample].mean() + rows[bits == 0, sample].mean()) / 2
    edges = np.flatnonzero(bits != np.roll(bits, 1))
    above = np.concatenate([rows, np.roll(rows, -1, axis=0)], axis=1)[edges] > middle_level
    phases_crossed = np.argmax(above[:, 1:] != above[:, :-1], axis=1) % per_bit
    crossing = int(round(np.angle(np.mean(np.exp(2j * np.pi * phases_crossed / per_bit)))
                         / (2 * np.pi) * per_bit)) % per_bit

    # cut two-bit traces with the crossings at a half and one and a half bit periods
    first = crossing - per_bit // 2
    window = np.arange(2 * per_bit + 1)
    starts = np.arange(len(bits)) * per_bit + first
    traces = np.take(output, starts[:, None] + window[None, :], mode="wrap") * 1e3
    step_ps = eye.BIT_PERIOD / per_bit * 1e12
    time_ps = window * step_ps
    segments = np.stack([np.broadcast_to(time_ps, traces.shape), traces], axis=-1)

    # place the sampling point in the whole eye and read its opening there
    column = per_bit // 2 + (sample - crossing) % per_bit
    levels = traces[:, column]
    pattern = np.roll(bits, -((first + column) // per_bit))
    ones, zeros = levels[pattern == 1], levels[pattern == 0]
    if ones.mean() > zeros.mean():
        inner_one, inner_zero = ones.min(), zeros.max()
    else:
        inner_one, inner_zero = ones.max(), zeros.min()
    if not np.isclose(abs(inner_one - inner_zero), opening * 1e3):
        raise PlotError("the eye traces do not match the opening read by model.eye")

    figure, (axis,) = new_figure()
    axis.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.6, alpha=0.25))
    axis.plot([], [], color="tab:blue", label="model, worst ripple phase")
    sample_ps = column * step_ps
    axis.axvline(sample_ps, color="0.3", linestyle="--", linewidth=1, label="sampling point")
    axis.annotate("", xy=(sample_ps, inner_one), xytext=(sample_ps, inner_zero),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 1.2})
    late = column >= per_bit
    axis.text(sample_ps + (-60 if late else 60), (inner_one + inner_zero) / 2,
              f"opening {opening * 1e3:.1f} mV\nless noise at 1e-12: {eye_mv:.1f} mV",
              fontsize=8, va="center", ha="right" if late else "left", color="tab:red")
    axis.set_xlim(time_ps[0], time_ps[-1])
    axis.set_ylim(traces.min() - 10, traces.max() + 30)
    axis.set_xlabel("Time (ps)")
    axis.set_ylabel("Differential output (mV)")
    rate = 1 / eye.BIT_PERIOD / 1e6
    axis.set_title(f"PRBS7 eye at tt, {rate:.0f} Mb/s, 0 to {eye.ONE_CURRENT * 1e6:.0f} uA, "
                   f"{bench.RIPPLE_PP * 1e3:.0f} mV supply ripple at {bench.RIPPLE_HZ / 1e6:.0f} MHz", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    save(figure, "eye.png", footer)

    report.append(f"eye.png: tt model, opening {opening * 1e3:.1f} mV at the worst ripple phase, "
                  f"{eye_mv:.1f} mV less noise at 1e-12 (run printed eye_mv {data['figures']['eye_mv']:.1f})")


def main():
    parser = argparse.ArgumentParser(description="Simulate and draw the datasheet curves.")
    parser.add_argument("--waveforms-only", action="store_true",
                        help="draw only the calibration and tracking plots, without the model runs")
    args = parser.parse_args()
    started = time.monotonic()
    commit = commit_label()
    report = []

    # run the whole-circuit simulations and draw their plots
    wave, calibration_figures, sample = run_calibration()
    track_code, track_wave, track_figures = run_track()
    plot_calibration(wave, calibration_figures, sample,
                     f"doc/plots.py, signoff sim calibration at tt, mismatch sample {sample}, whole circuit with "
                     f"extracted core, {commit}", report)
    plot_track(track_code, track_wave, track_figures,
               f"doc/plots.py, signoff sim track at tt, whole circuit with extracted core, {commit}", report)

    # run the model at each corner and draw its plots
    if not args.waveforms_only:
        runs = {}
        for corner in CORNERS:
            data, figures = run_model(corner)
            runs[corner] = {**data, "figures": figures}
        corners_footer = f"doc/plots.py, signoff sim model at four corners, extracted core, {commit}"
        plot_transimpedance(runs, f"doc/plots.py, signoff sim model at four corners, extracted core and model, {commit}",
                            report)
        plot_noise(runs, corners_footer, report)
        plot_supply(runs, f"doc/plots.py, signoff sim model at four corners, worst of "
                    f"{len(bench.AMPLIFIER_SEEDS)} mismatch samples, extracted core, {commit}", report)
        plot_eye(runs["tt"], f"doc/plots.py, signoff sim model at tt, model transfer of the extracted core, {commit}",
                 report)

    # print what each plot shows
    print("plots: figures shown", flush=True)
    for line in report:
        print(f"  {line}")
    print(f"plots: done in {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, EyeError, ValueError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)
