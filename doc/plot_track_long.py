"""Long tracking run against the model's emulation."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_changes(path):
    """Times in us, codes and trims of a changes file, held to the next change."""
    try:
        table = np.loadtxt(path, delimiter=",", comments="#", dtype=str, ndmin=2)
    except OSError as problem:
        raise ValueError(f"{path} cannot be read: {problem}") from problem
    if table.shape[0] < 2 or list(table[0]) != ["time_us", "code", "trim"]:
        raise ValueError(f"{path} does not start with time_us,code,trim or holds no change")
    try:
        values = table[1:].astype(float)
    except ValueError as problem:
        raise ValueError(f"{path} holds a value that is not a number: {problem}") from problem
    return values[:, 0], values[:, 1].astype(int), values[:, 2].astype(int)


def main():
    parser = argparse.ArgumentParser(description="Draw the long run's code and trim beside the model's.")
    parser.add_argument("circuit", help="changes of the transistor run")
    parser.add_argument("model", help="changes of the model's emulation of the nominal sample")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--stop-us", type=float, default=40.0)
    parser.add_argument("--footer", default="")
    args = parser.parse_args()
    try:
        circuit = read_changes(args.circuit)
        model = read_changes(args.model)
    except ValueError as problem:
        print(f"plot_track_long: {problem}", file=sys.stderr)
        sys.exit(1)

    # draw code and trim as steps held to the end of the run
    figure, (code_axis, trim_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6))
    for (times, codes, trims), label, style in ((circuit, "transistors", "-"), (model, "model", "--")):
        times = np.append(times, args.stop_us)
        code_axis.step(times, np.append(codes, codes[-1]), style, where="post", label=label)
        trim_axis.step(times, np.append(trims, trims[-1]), style, where="post", label=label)
    code_axis.set_ylabel("signed code")
    trim_axis.set_ylabel("signed trim")
    trim_axis.set_xlabel("time (us)")
    code_axis.legend(loc="upper right")
    for axis in (code_axis, trim_axis):
        axis.grid(True, alpha=0.3)
    trim_axis.set_xlim(0, args.stop_us)
    if args.footer:
        figure.text(0.01, 0.01, args.footer, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output, dpi=90)
    print(f"plot_track_long: wrote {args.output}")


if __name__ == "__main__":
    main()
