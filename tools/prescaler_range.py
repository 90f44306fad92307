#!/usr/bin/env python3
"""Prescaler frequency range, from the folders that make prescaler-range fills."""

import csv
import math
import re
import sys
from pathlib import Path

from bench_times import run_seconds
from path_long_table import netlist_sources, sources_sentence

CORNERS = ["typ_1p20V_27C", "slow_1p05V_m40C", "slow_1p05V_85C", "fast_1p32V_m40C", "fast_1p32V_85C"]
ROW = "prescaler_division"
BAND_MHZ = (860.0, 1000.0)
GRID_MHZ = [1, 10, 30, 100, 300, 600, 860, 1000, 1500, 2000, 3000, 4000, 6000]
RESOLUTION = 0.03
WHERE = re.compile(r"^(?P<corner>\w+) fck=(?P<fck>[0-9.]+)meg(?: tstep=(?P<step>\S+))?$")
RUN = re.compile(r"^(?P<corner>\w+?)_fck_(?P<fck>[0-9.]+)meg(?:_tstep_(?P<step>\S+))?$")


def time_step(mhz):
    """Longest time step of a run: the deck's 10 ps from the band up, a hundredth of the period below it."""
    if mhz >= BAND_MHZ[0]:
        return "10p"
    return f"{round(1e4 / mhz)}p"


def run_lines(corners, carriers):
    """Lines of 'corners step MHz,MHz,...', one for each time step."""
    by_step = {}
    for mhz in sorted(set(carriers)):
        by_step.setdefault(time_step(mhz), []).append(mhz)
    return [f"{','.join(corners)} {step} " + ",".join(f"{mhz:g}meg" for mhz in group) for step, group in by_step.items()]


def figure(text):
    """Error count of a value as signoff wrote it, or None for none or an unreadable one."""
    try:
        errors = float(text)
    except (TypeError, ValueError):
        return None
    return errors if math.isfinite(errors) else None


def read_runs(folders):
    """Every run as (corner, MHz, time step, errors or None), from the run folders and the values.

    A run folder without a value is a run that gave no figure (ngspice stopped).
    """
    runs = []
    for folder in folders:
        path = Path(folder, "spec", "values.csv")
        if not path.is_file():
            raise FileNotFoundError(f"no {path}")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
                raise ValueError(f"{path}: no row, where, value and netlist columns")
            values = {}
            for row in reader:
                if row["row"] != ROW:
                    continue
                if row["netlist"] != "layout":
                    raise ValueError(f"{path}: {row['where']} ran on the {row['netlist']}, not the extracted layout")
                if not WHERE.match(row["where"] or ""):
                    raise ValueError(f"{path}: can't read where {row['where']!r}")
                values[row["where"].replace(" ", "_").replace("=", "_")] = row["value"]

        folders_of_runs = sorted(run for run in Path(folder, "spec", "prescaler_1g").glob("*") if run.is_dir())
        if not folders_of_runs:
            raise FileNotFoundError(f"no prescaler_1g runs under {folder}")
        for run in folders_of_runs:
            match = RUN.match(run.name)
            if not match or match["corner"] not in CORNERS:
                raise ValueError(f"{run}: can't read the corner and carrier of this run")
            runs.append((match["corner"], float(match["fck"]), match["step"] or "10p", figure(values.pop(run.name, None))))
        if values:
            raise ValueError(f"{path}: values without a run folder: {', '.join(sorted(values))}")
    return runs


def results_of(runs):
    """{corner: {MHz: errors, or None}}. A carrier run twice keeps the figure that it gave."""
    counts = {}
    for corner, mhz, _, errors in runs:
        counts.setdefault(corner, {}).setdefault(mhz, set()).add(errors)
    results = {}
    for corner, carriers in counts.items():
        for mhz, found in carriers.items():
            figures = found - {None}
            if len(figures) > 1:
                raise ValueError(f"{corner} at {mhz:g} MHz gave {sorted(figures)} errors in different runs")
            results.setdefault(corner, {})[mhz] = figures.pop() if figures else None
    return results


def half_step(step):
    value = re.fullmatch(r"([0-9.]+)p", step)
    if not value:
        raise ValueError(f"time step {step!r} is not in ps")
    return f"{max(1, round(float(value[1]) / 2))}p"


def correct(errors):
    return errors is not None and errors == 0


def span(runs):
    """Range of one corner: (lowest correct, run below it, highest correct, run above it, band inside).

    The range is the unbroken stretch of correct runs that holds the most runs
    inside the band, and the nearer one to the band if none does. A neighbour
    is None when no run lies beyond the range.
    """
    frequencies = sorted(runs)
    stretches = []
    for mhz in frequencies:
        if not correct(runs[mhz]):
            continue
        if stretches and frequencies.index(mhz) == frequencies.index(stretches[-1][-1]) + 1:
            stretches[-1].append(mhz)
        else:
            stretches.append([mhz])
    if not stretches:
        return None, None, None, None, False

    def rank(stretch):
        inside = sum(1 for mhz in stretch if BAND_MHZ[0] <= mhz <= BAND_MHZ[1])
        distance = max(BAND_MHZ[0] - stretch[-1], stretch[0] - BAND_MHZ[1], 0.0)
        return (inside, -distance)

    best = max(stretches, key=rank)
    index_low = frequencies.index(best[0])
    index_high = frequencies.index(best[-1])
    below = frequencies[index_low - 1] if index_low > 0 else None
    above = frequencies[index_high + 1] if index_high + 1 < len(frequencies) else None
    inside = best[0] <= BAND_MHZ[0] and best[-1] >= BAND_MHZ[1]
    return best[0], below, best[-1], above, inside


def grid_lines():
    """Run lines of the coarse grid, one corner to a line so that lines can run side by side."""
    return [line for corner in CORNERS for line in run_lines([corner], GRID_MHZ)]


def inner_points(inner, outer):
    """Two carriers between a correct run and the failing one next to it, evenly
    spaced, or evenly in ratio where one is more than twice the other, to 4 digits."""
    if max(inner, outer) > 2 * min(inner, outer):
        points = [inner * (outer / inner) ** (step / 3) for step in (1, 2)]
    else:
        points = [inner + (outer - inner) * step / 3 for step in (1, 2)]
    return [float(f"{point:.4g}") for point in points]


def refinements(runs):
    """Run lines with two carriers inside each edge still wider than 3% of its carrier.

    A neighbour of the range that gave no figure is first run once more with
    half its time step, because ngspice's 'timestep too small' comes and goes
    with the step.
    """
    results = results_of(runs)
    lines = []
    for corner in CORNERS:
        if corner not in results:
            continue
        low, below, high, above, _ = span(results[corner])
        if low is None:
            continue
        points = []
        for inner, outer in ((low, below), (high, above)):
            if outer is None:
                continue
            steps = [step for where, mhz, step, _ in runs if where == corner and mhz == outer]
            if results[corner][outer] is None and len(steps) == 1:
                lines.append(f"{corner} {half_step(steps[0])} {outer:g}meg")
                continue
            if abs(outer - inner) <= RESOLUTION * max(inner, outer):
                continue
            points += [point for point in inner_points(inner, outer) if point not in results[corner]]
        if points:
            lines += run_lines([corner], points)
    return lines


def cpu_seconds(folders):
    """(runs, CPU seconds, runs without a time) over every run folder."""
    runs, seconds, untimed = 0, 0.0, 0
    for folder in folders:
        for run in sorted(Path(folder).glob("spec/prescaler_1g/*")):
            runs += 1
            elapsed = run_seconds(run)
            if elapsed is None:
                untimed += 1
            else:
                seconds += elapsed
    return runs, seconds, untimed


def mhz_text(mhz):
    return f"{mhz:g}"


def table(folders):
    runs = read_runs(folders)
    results = results_of(runs)
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        raise ValueError(f"no runs at {', '.join(missing)}")
    lowest = min(min(runs) for runs in results.values())
    highest = max(max(runs) for runs in results.values())

    lines = ["| Corner | Lowest correct (MHz) | Run below it | Highest correct (MHz) | Run above it | 860 to 1000 MHz |",
             "|---|---|---|---|---|---|"]
    outside = []
    for corner in CORNERS:
        low, below, high, above, inside = span(results[corner])
        if not inside:
            outside.append(corner)
        if low is None:
            lines.append(f"| {corner} | none | - | none | - | outside |")
            continue
        below_text = "none, lowest run" if below is None else f"{mhz_text(below)}, {describe(results[corner][below])}"
        above_text = "none, highest run" if above is None else f"{mhz_text(above)}, {describe(results[corner][above])}"
        lines.append(f"| {corner} | {mhz_text(low)} | {below_text} | {mhz_text(high)} | {above_text} | "
                     f"{'inside' if inside else 'outside'} |")
    if outside:
        verdict = f"860 to 1000 MHz is outside the range at {', '.join(outside)}."
    else:
        verdict = "860 to 1000 MHz is inside the range at every corner."

    frequencies = sorted({mhz for runs in results.values() for mhz in runs})
    runs_table = ["| Carrier (MHz) | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for mhz in frequencies:
        cells = [describe(results[corner][mhz]) if mhz in results[corner] else "-" for corner in CORNERS]
        runs_table.append(f"| {mhz_text(mhz)} | " + " | ".join(cells) + " |")
    stopped = [f"{corner} at {mhz:g} MHz with a {step} step" for corner, mhz, step, errors in sorted(runs)
               if errors is None]
    return lines, verdict, runs_table, (lowest, highest), stopped


def describe(errors):
    if errors is None:
        return "no figure"
    if errors == 0:
        return "correct"
    return f"{errors:g} errors"


def main(argv):
    if argv[1:] == ["grid"]:
        for line in grid_lines():
            print(line)
        return 0
    if len(argv) < 3 or argv[1] not in ("refine", "table"):
        print("usage: prescaler_range.py grid | refine SIM_OUT_FOLDER... | table SIM_OUT_FOLDER...", file=sys.stderr)
        return 2
    folders = argv[2:]
    if argv[1] == "refine":
        for line in refinements(read_runs(folders)):
            print(line)
        return 0

    lines, verdict, runs_table, (lowest, highest), stopped = table(folders)
    extracted, schematic = netlist_sources(folders[0])
    if "prescaler" not in extracted:
        raise ValueError(f"{folders[0]} did not simulate the extracted prescaler")
    runs, seconds, untimed = cpu_seconds(folders)
    print("# Prescaler frequency range\n")
    print("Written by tools/prescaler_range.py from `make prescaler-range`. Each run is prescaler_1g's deck")
    print("(flush, four divide-by-5 periods, six divide-by-4 periods, carrier 45% high through 1 kOhm) on nominal")
    print("devices, `signoff sim signoff/prescaler.toml prescaler_1g --corner CORNER --samples 0 --at fck=F --at tstep=T`.")
    print("The longest time step T is the deck's 10 ps from 860 MHz up and a hundredth of the carrier period below,")
    print(f"to keep the sweep short. A carrier is correct when the count finds no error. The sweep runs {mhz_text(lowest)} to "
          f"{mhz_text(highest)} MHz and is refined twice near each edge, to within 3% where two passes reach it.")
    print(sources_sentence(extracted, schematic) + "\n")
    print("\n".join(lines) + "\n")
    print(verdict + "\n")
    print("## Every run\n")
    print("\n".join(runs_table) + "\n")
    if stopped:
        print("These runs gave no figure, because ngspice stopped: " + "; ".join(stopped) + ". A neighbour of a range "
              "that gave none was run once more with half the time step, and the table shows that figure.\n")
    timing = f" ({untimed} runs left no logs to time)" if untimed else ""
    print(f"The sweep made {runs} runs, {seconds / 60:.1f} minutes of run time added over the runs{timing}. Each run is one")
    print("ngspice process on one thread, so this is its CPU time where the machine had a core free for every run.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
