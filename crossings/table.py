"""Crossing figures table."""

import argparse
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class TableError(Exception):
    pass


def load_config(path):
    """A configuration with its included files merged in."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"name": config.get("name", path.stem), "corner": [], "bench": [], "spec": []}
    included = config.get("include", [])
    for part in [included] if isinstance(included, str) else included:
        other = load_config(part)
        for key in ("corner", "bench", "spec"):
            merged[key] += other[key]
    for key in ("corner", "bench", "spec"):
        merged[key] += config.get(key, [])
    return merged


def read_number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_figures(folder):
    """Every 'name = number' line of the logs in one run folder, in order."""
    figures = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            value = read_number(match.group(2))
            if value is not None:
                figures.setdefault(match.group(1), []).append(value)
    return figures


def read_rows(spec_folder):
    path = spec_folder / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing, so the run did not finish")
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            value = read_number(record["value"])
            if value is not None:
                rows.setdefault((record["row"], record["where"]), []).append(value)
    return rows


def misses(spec, value):
    low, high = spec.get("min"), spec.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def worst(spec, values):
    """The value nearest to, or furthest beyond, the row's limits."""
    low, high = spec.get("min"), spec.get("max")

    def room(value):
        gaps = []
        if low is not None:
            gaps.append(value - low)
        if high is not None:
            gaps.append(high - value)
        return min(gaps) if gaps else 0.0

    return min(values, key=room)


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}{unit}"
    else:
        text = "reported"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def number_text(values):
    shown = []
    for value in values:
        text = f"{value:.4g}"
        if text not in shown:
            shown.append(text)
    return " / ".join(shown)


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def config_tables(config, build):
    name = config["name"]
    spec_folder = build / name / "spec"
    corners = [corner["name"] for corner in config["corner"]]
    print(f"table: reading {spec_folder}")
    rows = read_rows(spec_folder)
    lines = []
    missed = 0

    # judge each row at each crossing
    body = []
    for spec in config["spec"]:
        cells = []
        for corner in corners:
            if corner not in spec.get("corners", corners):
                cells.append("not judged")
                continue
            values = rows.get((spec["name"], corner))
            if not values:
                cells.append("no value")
                missed += not spec.get("stretch")
                continue
            value = worst(spec, values)
            text = f"{value:.4g}"
            if misses(spec, value):
                text += " (missed)"
                missed += not spec.get("stretch")
            cells.append(text)
        body.append([spec["name"], limit_text(spec)] + cells)
    lines += list_table(f"Rows of {name}", ["Row", "Limit"] + corners, body)

    # list every figure that each bench printed
    body = []
    for bench in config["bench"]:
        by_corner = {}
        for corner in corners:
            folder = spec_folder / bench["name"] / corner
            if not folder.is_dir():
                print(f"table: {folder} is missing")
            by_corner[corner] = read_figures(folder) if folder.is_dir() else {}
        names = []
        for corner in corners:
            names += [figure for figure in by_corner[corner] if figure not in names]
        for figure in names:
            cells = [number_text(by_corner[corner].get(figure, [])) or "none" for corner in corners]
            body.append([f"{bench['name']}.{figure}"] + cells)
    lines += list_table(f"Figures of {name}", ["Figure"] + corners, body)
    return lines, missed


def main():
    parser = argparse.ArgumentParser(description="Tabulate the crossing runs for the documentation.")
    parser.add_argument("configs", nargs="+", help="crossing configurations that were run")
    parser.add_argument("--build", default="build/signoff", help="signoff's output folder")
    parser.add_argument("--output", default="crossings/table.rst")
    arguments = parser.parse_args()

    lines = [f"Written by crossings/table.py from the crossing runs at {revision()}, from each run's log and spec/values.csv "
             f"under {arguments.build}/NAME.", ""]
    missed = 0
    try:
        for path in arguments.configs:
            config_lines, config_missed = config_tables(load_config(path), pathlib.Path(arguments.build))
            lines += config_lines
            missed += config_missed
    except TableError as problem:
        print(f"table: {problem}", file=sys.stderr)
        sys.exit(1)

    pathlib.Path(arguments.output).write_text("\n".join(lines) + "\n")
    print(f"table: wrote {arguments.output}, {missed} row values missed")


if __name__ == "__main__":
    main()
