#!/usr/bin/env python3
"""Counters through the kit's OpenROAD flow"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "swallow_counters"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NETLIST = "swallow_counters.v"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$")
FLIP_FLOP = re.compile(r"^\s*(\d+)\s+(?:[\d.Ee+-]+\s+)?(sg13g2_s?df\w*)\s*$")
CELL_TABLE = re.compile(r"^\s*\d+\s+(?:[\d.Ee+-]+\s+)?cells\s*$")

TIMING_TCL = """\
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"

# Arrival at DIV5, measured from the clock edge at the clk port
set ends [find_timing_paths -to [get_ports div5] -path_delay max -group_path_count 1]
if {{[llength $ends] != 1}} {{
  error "no timed path ends at div5"
}}
set path [[lindex $ends 0] path]
puts "clk_to_div5_ns = [sta::format_time [$path arrival] 4]"
"""


class FlowError(Exception):
    pass


def parse_figures(text, names):
    """Values of the named `name = number` lines; each must appear exactly once and be finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"unparsed value in: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} is not a timed figure: {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError("missing " + ", ".join(missing))
    return found


def parse_violations(text):
    """The last `Number of violations` count of a detailed-route log."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match:
            raise FlowError(f"unparsed violations line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the route log has no violations count")
    return counts[-1]


def parse_flip_flops(text):
    """Flip-flops in a Yosys cell report, summed over the kit's flip-flop cells."""
    if not any(CELL_TABLE.match(line) for line in text.splitlines()):
        raise FlowError("the synthesis report has no cell table")
    total = sum(int(match.group(1)) for match in map(FLIP_FLOP.match, text.splitlines()) if match)
    if total == 0:
        raise FlowError("the synthesis report lists no flip-flops")
    return total


def worst_over_corners(figures, name):
    """Lowest value of one figure over the corners, and the corner that gives it."""
    if not figures:
        raise FlowError("no corner was timed")
    corner = min(figures, key=lambda key: figures[key][name])
    return figures[corner][name], corner


def read_report(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(flow_home, work, cores, log):
    config = ROOT / "flow" / "config.mk"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    environment = dict(os.environ, TMPDIR="/tmp")
    print("flow: " + " ".join(command), flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def time_corner(flow_home, results, corner, folder):
    lib = flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]
    files = {"odb": results / "6_final.odb", "sdc": results / "6_final.sdc",
             "spef": results / "6_final.spef", "lib": lib}
    for path in files.values():
        read_report(path)
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(**files))
    log = folder / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit code {result.returncode}), see {log}")
    return parse_figures(text, ("setup_slack_ns", "hold_slack_ns", "clk_to_div5_ns"))


def gate_failures(work):
    """Failures of counter_bench on the routed netlist, as its runner prints them."""
    command = [sys.executable, str(ROOT / "bench" / "counter" / "run.py"), "counter_bench",
               "--netlist", str(work / NETLIST), "--work", str(work / "gates_bench")]
    print("flow: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-2000:] + result.stderr[-2000:], file=sys.stderr)
        raise FlowError(f"counter_bench on the routed netlist stopped with exit code {result.returncode}")
    return int(parse_figures(result.stdout, ("failures",))["failures"])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="the flow's WORK_HOME, emptied first (default build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--timing-only", action="store_true",
                        help="time the layout already in WORK_HOME without rerunning the flow")
    options = parser.parse_args(argv)

    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = options.work.resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Run the flow from a clean work folder
    start_wall, start_cpu = time.time(), os.times()
    if not options.timing_only:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        run_flow(flow_home, work, options.cores, work / "flow.log")
        used = os.times()
        cpu = used.children_user + used.children_system - start_cpu.children_user - start_cpu.children_system
        print(f"flow: done in {time.time() - start_wall:.0f} s wall, {cpu:.0f} s CPU", flush=True)

    # Keep the routed netlist where the counters' bench finds it
    read_report(results / "6_final.v")
    shutil.copyfile(results / "6_final.v", work / NETLIST)
    print(f"flow: netlist {work / NETLIST}", flush=True)

    # Time each corner in its own session
    figures = {}
    for corner in CORNER_LIBS:
        figures[corner] = time_corner(flow_home, results, corner, work)
        print(f"flow: {corner} corner " + ", ".join(f"{name} {value:g}" for name, value in figures[corner].items()),
              flush=True)

    setup, setup_corner = worst_over_corners(figures, "setup_slack_ns")
    hold, hold_corner = worst_over_corners(figures, "hold_slack_ns")
    violations = parse_violations(read_report(logs / "5_2_route.log"))
    flip_flops = parse_flip_flops(read_report(reports / "synth_stat.txt"))

    # Run the routed netlist through the counters' testbench once
    gates = gate_failures(work)

    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"clk_to_div5_ns = {figures['slow']['clk_to_div5_ns']:.4f}")
    print(f"flip_flops = {flip_flops}")
    print(f"gate_failures = {gates}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        sys.exit(1)
