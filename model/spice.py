# ngspice runs for the model

import os
import re
import subprocess
import time

import numpy as np

# Log lines that void a run
# gmin and source stepping notes are left out, because ngspice goes on to the
# next method and reports an error only when every method fails.
FAILURE_SIGNS = (
    "error:", "no convergence", "timestep too small", "doanalyses", "aborted", "is not available",
)


# Wall and CPU seconds of every deck run in this process
COSTS = {}


class SimulationError(Exception):
    pass


def write_deck(path, title, includes, body):
    lines = [title]
    lines += [f".include {include}" for include in includes]
    lines += [body.strip(), ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck, folder):
    """Run one deck in batch mode and return its log text.

    The deck's wall and CPU seconds are kept in COSTS under its name.
    """
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, f"{name}.log")
    print(f"model: running {name}", flush=True)
    started = time.monotonic()
    try:
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", os.path.abspath(deck)], cwd=folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    COSTS[name] = (time.monotonic() - started, usage.ru_utime + usage.ru_stime)
    with open(log) as handle:
        text = handle.read()
    check_log(text, name, process.returncode)
    return text


def check_log(text, name, returncode=0):
    """Stop on a failed run, so that no figure is read from it."""
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with status {returncode}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if any(sign in lowered for sign in FAILURE_SIGNS) or lowered.startswith("error"):
            raise SimulationError(f"{name}: {line.strip()}")


def read_value(text, name):
    """One 'name = number' line of a log, exactly once."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SimulationError(f"'{name}' appears {len(found)} times in the log, not once")
    try:
        return float(found[0])
    except ValueError as error:
        raise SimulationError(f"'{name} = {found[0]}' is not a number") from error


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise SimulationError(f"{path}:{number} has {len(fields)} fields, not {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise SimulationError(f"{path}:{number} cannot be read: {line.strip()}") from error
    if len(header) != columns:
        raise SimulationError(f"{path} has a header of {len(header)} names, not {columns}")
    if len(rows) < 2:
        raise SimulationError(f"{path} holds {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return table


def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    table = read_table(path, 3)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path} has frequencies out of order")
    return frequency, table[:, 1] + 1j * table[:, 2]
