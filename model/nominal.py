# Nominal sample against time

import argparse
import os
import sys

import numpy as np

from model import track

ARCHIVE_KEYS = ("frequency", "model", "output_sigma", "filter_tau", "dac_steps_mv", "nominal_offset_mv",
                "trim_shifts_mv", "residual_shifts_mv")


def read_archive(path):
    """Arrays of a model run that the nominal emulation needs."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with np.load(path) as archive:
        missing = [key for key in ARCHIVE_KEYS if key not in archive.files]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        data = {key: np.array(archive[key]) for key in ARCHIVE_KEYS}
    for key, value in data.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{path}: {key} holds values that are not finite")
    return data


def nominal(data, duration, seed, traffic_start=track.AVG_EDGE, trip_mv=0.0, residual_mv=0.0):
    """Code and trim against time of the circuit with no mismatch, on the mean trim of the copies.

    The output offset at code 0 is the closed-loop run's, and the comparator's trip and residual
    are given, by default those of the comparator_offset row's nominal comparator.
    """
    steps_mv = {sign: list(data["dac_steps_mv"][sign]) for sign in (0, 1)}
    return track.emulate_sample(float(data["nominal_offset_mv"]), trip_mv, 2 * residual_mv - trip_mv,
                                np.mean(data["trim_shifts_mv"], axis=0), np.mean(data["residual_shifts_mv"], axis=0),
                                steps_mv, data["frequency"], data["model"], float(data["output_sigma"]) * 1e3,
                                float(data["filter_tau"]), duration, seed, traffic_start=traffic_start)


def main():
    parser = argparse.ArgumentParser(description="Emulate the nominal sample's code and trim against time.")
    parser.add_argument("archive", help="model.npz of a model run")
    parser.add_argument("output", help="CSV of time_us, code and trim at each change")
    parser.add_argument("--release-us", type=float, default=0.76, help="reset release, in us")
    parser.add_argument("--traffic-us", type=float, default=4.0, help="start of the traffic, in us")
    parser.add_argument("--stop-us", type=float, default=40.0, help="end of the run, in us")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        data = read_archive(args.archive)
        traffic_start = int(np.ceil((args.traffic_us - args.release_us) * 1e-6 / track.CLOCK_PERIOD))
        times, codes, trims = nominal(data, (args.stop_us - args.release_us) * 1e-6, args.seed, traffic_start)
    except ValueError as error:
        print(f"nominal: {error}", file=sys.stderr)
        sys.exit(1)

    # write the changes from the reset release on
    with open(args.output, "w") as handle:
        handle.write("# Written by model/nominal.py in make track-long; rerun it rather than editing this file.\n")
        handle.write("time_us,code,trim\n")
        for time, code, trim in zip(times, codes, trims):
            handle.write(f"{time * 1e6 + args.release_us:.4f},{code},{trim}\n")
    print(f"nominal: {len(times)} changes, code {codes[-1]} and trim {trims[-1]} at {args.stop_us:g} us, "
          f"written to {args.output}")


if __name__ == "__main__":
    main()
