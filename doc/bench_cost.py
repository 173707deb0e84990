"""Time of each testbench's runs in a signoff run folder, as a table for the design notes."""

import argparse
import os
import sys


class CostError(Exception):
    pass


def run_seconds(folder):
    """Seconds from a run's deck or command to its last log line, from the files' times.

    A deck's run writes run.log, and a command's run (the model, the flow, the logic) writes
    command.log.
    """
    logs = [os.path.join(folder, name) for name in ("run.log", "command.log")
            if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise CostError(f"{folder} holds neither run.log nor command.log")
    log = logs[0]
    starts = [os.path.join(folder, name) for name in ("run.sp", "run.log.cmd", "command.log.cmd")
              if os.path.isfile(os.path.join(folder, name))]
    if not starts:
        raise CostError(f"{folder} holds none of run.sp, run.log.cmd and command.log.cmd")
    seconds = os.path.getmtime(log) - min(os.path.getmtime(path) for path in starts)
    if seconds < 0:
        raise CostError(f"{folder}: its log is older than its deck")
    return seconds


def bench_costs(spec_folder):
    """Runs, total and longest seconds of every testbench folder under a spec folder."""
    if not os.path.isdir(spec_folder):
        raise CostError(f"{spec_folder} is not a folder")
    costs = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        times = [run_seconds(os.path.join(bench_folder, run)) for run in sorted(os.listdir(bench_folder))
                 if os.path.isdir(os.path.join(bench_folder, run))]
        if times:
            costs[bench] = (len(times), sum(times), max(times))
    if not costs:
        raise CostError(f"{spec_folder} holds no testbench runs")
    return costs


def table(costs):
    """An RST list table, the costliest testbench first."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Testbench", "     - Runs", "     - Run time, total (min)", "     - Longest run (s)"]
    for bench, (runs, total, longest) in sorted(costs.items(), key=lambda item: -item[1][1]):
        lines += [f"   * - {bench}", f"     - {runs}", f"     - {total / 60:.1f}", f"     - {longest:.0f}"]
    runs = sum(cost[0] for cost in costs.values())
    total = sum(cost[1] for cost in costs.values())
    lines += ["   * - all", f"     - {runs}", f"     - {total / 60:.1f}", "     -"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="the spec folder of a signoff run, such as build/signoff/artia/spec")
    args = parser.parse_args()
    print(f"bench_cost: reading {args.spec_folder}", file=sys.stderr)
    try:
        sys.stdout.write(table(bench_costs(args.spec_folder)))
    except CostError as problem:
        print(f"bench_cost: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
