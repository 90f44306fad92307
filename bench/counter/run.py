#!/usr/bin/env python3
"""Run a counters' testbench in Icarus, on the RTL or on a gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import stdcell_functional  # noqa: E402

BENCHES = {
    "counter_bench": {"sources": ["model/compare_model.sv"], "figure": "failures"},
    "counter_reset": {"sources": [], "figure": "unknown_outputs"},
}
RTL = ["rtl/swallow_counters.sv"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figure(text, name):
    """The one integer that the log prints as `name = N`."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(int(match.group(2)))
            except ValueError:
                raise ValueError(f"{name} is printed as {match.group(2)!r}, not a count") from None
    if len(values) != 1:
        raise ValueError(f"{name} is printed {len(values)} times, expected once")
    if values[0] < 0:
        raise ValueError(f"{name} is negative ({values[0]})")
    return values[0]


def cell_library(work):
    """The kit's cell models and primitives, the models made readable for Icarus."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (models, primitives):
        if not path.is_file():
            raise OSError(f"no standard-cell model {path}")
    text, _ = stdcell_functional.functional(models.read_text())
    functional = work / "sg13g2_stdcell_functional.v"
    functional.write_text(text)
    return [functional, primitives]


def run(command, log):
    """Run a tool, keep its output in the log and echo it."""
    print(f"counter run: {' '.join(str(part) for part in command)}", flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write(result.stdout)
    print(result.stdout, end="", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of swallow_counters in place of the RTL")
    parser.add_argument("--div5-delay", type=float, help="ns from the counters' clock to DIV5 at the prescaler (counter_bench)")
    parser.add_argument("--work", type=Path, help="folder for the build and the log")
    args = parser.parse_args(argv)
    if args.div5_delay is not None and args.bench != "counter_bench":
        parser.error("--div5-delay applies to counter_bench only")

    bench = BENCHES[args.bench]
    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/counter" / args.bench)
    work.mkdir(parents=True, exist_ok=True)

    # Sources: bench, its models, then the counters
    sources = [ROOT / "bench/counter" / f"{args.bench}.sv"] + [ROOT / name for name in bench["sources"]]
    if args.netlist:
        if not args.netlist.is_file():
            raise OSError(f"no netlist {args.netlist}")
        sources += [args.netlist.resolve()] + cell_library(work)
    else:
        sources += [ROOT / name for name in RTL]

    # Compile and run, failing on either tool
    program = work / f"{args.bench}.vvp"
    with open(work / f"{args.bench}.log", "w") as log:
        options = [] if args.div5_delay is None else ["-P", f"{args.bench}.DIV5_DELAY_NS={args.div5_delay}"]
        compiled = run(["iverilog", "-g2012", "-s", args.bench, "-o", program] + options + sources, log)
        if compiled.returncode != 0:
            raise RuntimeError(f"iverilog exited with {compiled.returncode}")
        simulated = run(["vvp", "-n", program], log)
        if simulated.returncode != 0:
            raise RuntimeError(f"vvp exited with {simulated.returncode}")
    if "$finish called" not in simulated.stdout:
        raise RuntimeError("the testbench did not reach its end")
    value = read_figure(simulated.stdout, bench["figure"])
    print(f"counter run: {args.bench} on the {'netlist' if args.netlist else 'RTL'}, {bench['figure']} = {value}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"counter run: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
