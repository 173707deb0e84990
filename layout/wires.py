# tia_core wire loads from the extraction

import collections
import sys
from pathlib import Path

NETS = "n1p n1n n2p n2n tail sinkp sinkn inp inn outp outn fbp fbn".split()
HEADER = """* tia_core wire loads
* Written by layout/wires.py from build/extracted/tia_core.spice. Each value is
* the capacitance of the net to vss and to its neighbours, summed, for the runs
* that keep the core on its schematic.
"""


def totals(extracted):
    total = collections.defaultdict(float)
    for line in extracted.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4:
            value = float(words[3])
            total[words[1]] += value
            total[words[2]] += value
    return total


def main():
    extracted = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/tia_core.spice")
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "layout/tia_core_wires.spice")
    print(f"wires: reading {extracted}")
    total = totals(extracted)

    # Refuse an extraction that lacks a net, rather than write a zero load
    missing = [net for net in NETS if total[net] == 0.0]
    if missing:
        sys.exit(f"wires: no capacitance on {', '.join(missing)} in {extracted}")

    lines = [f"Cw_{net} {net} vss {round(total[net] * 1e15)}f" for net in NETS]
    output.write_text(HEADER + "\n".join(lines) + "\n")
    print(f"wires: wrote {output}")


if __name__ == "__main__":
    main()
