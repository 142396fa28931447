"""Drops the coupling capacitors under 0.1 fF from the core's extracted netlist.

Some 200 couplings of 1 aF to 0.1 fF, 0.7 % of the wiring capacitance, leave nodes with next to
no capacitance to ground, and ngspice's operating point then went to NaN at a few points and
mismatch samples. The trimmed netlist is what the channel and the core benches simulate.
"""

import pathlib
import re
import sys

LEAST = 0.1e-15
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text)
    if not match:
        raise SystemExit(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def main(source, target):
    kept, dropped, total = [], 0.0, 0.0
    for line in pathlib.Path(source).read_text().splitlines():
        if line.startswith("C"):
            value = farads(line.split()[3])
            total += value
            if value < LEAST:
                dropped += value
                continue
        kept.append(line)
    if total == 0:
        raise SystemExit(f"{source}: no capacitance")
    pathlib.Path(target).write_text("\n".join(kept) + "\n")
    print(f"{target}: dropped {dropped * 1e15:.1f} fF of {total * 1e15:.1f} fF")


if __name__ == "__main__":
    main(*sys.argv[1:])
