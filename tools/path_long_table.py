#!/usr/bin/env python3
"""Table of the long path runs, from the run folders that signoff sim leaves."""

import re
import sys
from pathlib import Path

from bench_times import run_seconds

FIGURES = ["errors", "compares", "po_periods", "div5_margin_ns", "div5_early_ns", "phase_error_ns", "charge_error_pct", "analog_uw"]
VALUE = re.compile(r"^(\w+) *= *([-+0-9.eE]+)\s*$", re.M)


def read_run(folder):
    """Figures of one run, and what went wrong if it gave none."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            figures.update({key: value for key, value in VALUE.findall(path.read_text(errors="replace"))})
    missing = [name for name in FIGURES if name not in figures]
    return figures, missing, run_seconds(folder)


def netlist_sources(out):
    """Cells simulated from extracted layouts and from schematics, by the netlists that signoff sim kept."""
    folder = Path(out) / "netlists"
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[: -len(".schematic.spice")])
            continue
        lines = path.read_text(errors="replace").splitlines()
        if not lines or "extracted" not in lines[0]:
            raise ValueError(f"{path} is neither a schematic nor an extracted netlist")
        extracted.append(path.stem)
    if not extracted and not schematic:
        raise FileNotFoundError(f"no netlists under {folder}")
    return extracted, schematic


def spoken_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def sources_sentence(extracted, schematic):
    parts = []
    if extracted:
        parts.append("extracted layouts of " + spoken_list(extracted))
    if schematic:
        parts.append("schematics of " + spoken_list(schematic))
    return "The runs simulate the " + ", and the ".join(parts) + "."


def table(out):
    runs = sorted(Path(out).glob("spec/path_long_*/*"))
    if not runs:
        raise FileNotFoundError(f"no path_long runs under {out}/spec")
    lines = ["| Run | Corner | " + " | ".join(FIGURES) + " | CPU s | Status |", "|---" * (len(FIGURES) + 4) + "|"]
    for folder in runs:
        figures, missing, cpu = read_run(folder)
        status = "complete" if not missing else "failed: no " + ", ".join(missing)
        if not missing and float(figures["errors"]) != 0:
            status = "division errors"
        cells = [f"{float(figures[name]):.6g}" if name in figures else "-" for name in FIGURES]
        lines.append(f"| {folder.parent.name} | {folder.name} | " + " | ".join(cells) + f" | {f'{cpu:.0f}' if cpu is not None else '-'} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: path_long_table.py SIM_OUT_FOLDER", file=sys.stderr)
        return 2
    print("# Long path runs\n")
    print("Written by tools/path_long_table.py from `make path-long`: two whole compare cycles at N = 860 and N = 960,")
    print("typical corner, carrier at N times the 1 MHz reference, counters preset 20 periods before the first reload.")
    rows = table(argv[1])
    print(sources_sentence(*netlist_sources(argv[1])) + " A run that failed is listed with what it did not print.\n")
    print(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
