#!/usr/bin/env python3
"""Datasheet of auric_pump: the text of doc/datasheet.in.md with the results table filled in from signoff's values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "typ_1p20V_27C"
MARK = "{{results}}"

# what each bench simulates
SOURCES = {
    "path_860": "extracted core",
    "path_960": "extracted core",
    "path_915": "extracted core",
    "prescaler_1g": "extracted prescaler",
    "prescaler_start": "extracted prescaler",
    "pump_dc": "extracted pump and follower",
    "pump_start": "extracted pump and follower",
    "follower_loop": "extracted pump and follower",
    "bias_loop": "extracted pump and follower",
    "pump_charge": "extracted core",
    "charge_mismatch": "extracted core",
    "charge_settled": "extracted core",
    "test_mode": "extracted core",
    "test_pins_idle": "extracted core",
    "pfd_timing": "schematic",
    "pd_current": "extracted core, counters as kit cells",
    "cp_leakage": "extracted core",
    "wake": "extracted core",
    "arm_race": "extracted core",
    "model": "model, with parameters from the extracted core",
    "counter_bench": "RTL around the model",
    "counter_reset": "RTL",
    "counter_flow": "routed netlist",
    "pump_alone": "extracted pump alone",
    "follower_alone": "extracted follower alone",
}


def load_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += load_rows(ROOT / include)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Values of each row, as (where, value) pairs; a value that is no number fails."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts)


def table(rows, values):
    """Markdown table: least, typical and greatest value of each row over its corners and samples."""
    lines = ["| Row | Description | Min | Typ | Max | Limit | Unit | Source |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ValueError(f"no source is known for bench {bench} of row {row['name']}")
        found = values.get(row["name"])
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not found:
            cells = ["not run", "", ""]
        else:
            numbers = [value for _, value in found]
            typical = [value for where, value in found if where.split(" ")[0].rstrip(",") == TYPICAL and "sample" not in where]
            typical_text = " to ".join(number(value) for value in sorted(set([min(typical), max(typical)]))) if typical else ""
            cells = [number(min(numbers)), typical_text, number(max(numbers))]
        lines.append(f"| {name} | {row.get('about', '')} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {row.get('unit', '')} | {SOURCES[bench]} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run of signoff/auric_pump.toml")
    parser.add_argument("--run", required=True, help="words that name the run, for the datasheet's note")
    parser.add_argument("--template", default=str(ROOT / "doc" / "datasheet.in.md"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "auric_pump.toml"))
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=VALUES",
                        help="a drawn cell's configuration signoff/NAME.toml and the values.csv of its run")
    options = parser.parse_args(argv)

    text = Path(options.template).read_text()
    if text.count(MARK) != 1:
        raise ValueError(f"{options.template} must hold {MARK} once")
    results = table(load_rows(options.config), read_values(options.values))
    for item in options.cell:
        name, _, values = item.partition("=")
        if not name or not values:
            raise ValueError(f"--cell takes NAME=VALUES, not {item}")
        results += (f"\n\nThe drawn {name} alone, from signoff/{name}.toml in the same run:\n\n"
                    + table(load_rows(ROOT / "signoff" / f"{name}.toml"), read_values(values)))
    note = (f"The table was generated by tools/datasheet.py from the values that signoff wrote in {options.run}. "
            "Min and Max run over every corner, sample and output level of the row, and Typ is the nominal "
            f"value at {TYPICAL}.")
    header = "<!-- Generated by tools/datasheet.py from doc/datasheet.in.md and signoff's values.csv. Edit those, not this file. -->\n"
    sys.stdout.write(header + text.replace(MARK, note + "\n\n" + results))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
