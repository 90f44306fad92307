#!/usr/bin/env python3
"""Model bench against the charge path"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PUMP_CURRENT = 20e-6
REFERENCE_LEVEL = 0.35
LEVELS = (0.3, 0.35, 0.4)

# Judged compares, phase error in ns (positive when REF leads), run at every level
JUDGED_NS = (1.0, -1.0, 2.0, -2.0, 5.0, -5.0, 20.0, -20.0, 200.0, -200.0)

# Parameter compares at the reference level: in step for the PFD's delays, +-500 ps for the fixed charges
STEP = "step"
PARAMETER_NS = (0.0, 0.5, -0.5)

# Times in ns. RESETN is low until RESET_NS, so every deck starts with the PFD idle.
RESET_NS = 50.0
FIRST_NS = 100.0
SETTLE_NS = 80.0
FALL_NS = 85.0
SLOT_NS = 100.0
EDGE_NS = 0.2
MODEL_SLOT_NS = 1000.0

# Hop of the loop model
CHANNEL = 915
HOP_US = 400.0
STOP_US = 1000.0
BAND_HZ = 10e3

# Sleep of the loop model: 1 ms asleep, woken 1 ns after a REF edge, so that the aligned resume
# waits a whole reference period and the others resume at these shares of the divider's count
SLEEP_US = 400.5
ASLEEP_US = 1000.0
AWAKE_US = 300.0
RESUME_PHASES = (0.1, 0.3, 0.5, 0.7, 0.9)
FILTER_FARADS = 215e-12
LEAKAGE_DECK = ROOT / "bench" / "cp_leakage.sp"
# power-down with DUMP started at VSS and at VDDA
SLEEP_MODES = (0, 1)
SLEEP_MEASURES = ("cp_na",)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def level_tag(level):
    return f"{level:.2f}".replace(".", "p")


def compare_name(phase_ns):
    """p5ns for REF 5 ns ahead, m500ps for FB 500 ps ahead, step for none."""
    if phase_ns == 0:
        return STEP
    sign = "p" if phase_ns > 0 else "m"
    size = abs(phase_ns)
    return f"{sign}{size:g}ns" if size >= 1 else f"{sign}{size * 1e3:g}ps"


def schedule(phases_ns):
    """Name, phase and earlier edge (ns) of each compare, one after another."""
    compares, start = [], FIRST_NS
    for phase in phases_ns:
        compares.append((compare_name(phase), phase, start))
        start += abs(phase) + SLOT_NS
    return compares


def edges_of(phase_ns, start_ns):
    """REF and FB rising edges of a compare, in ns."""
    if phase_ns >= 0:
        return start_ns, start_ns + phase_ns
    return start_ns - phase_ns, start_ns


def window_of(phase_ns, start_ns):
    """Charge window of a compare: from 1 ns before its earlier edge to SETTLE_NS after the later one."""
    return start_ns - 1.0, start_ns + abs(phase_ns) + SETTLE_NS


def pwl(edges):
    """PWL points of a 0 to {vdd} signal that rises and falls at the given ns times."""
    points = ["0 0"]
    level = 0
    for moment in edges:
        low, high = ("0", "{vdd}") if level == 0 else ("{vdd}", "0")
        points.append(f"{moment:g}n {low} {moment + EDGE_NS:g}n {high}")
        level = 1 - level
    return "\n+ ".join(points)


def compare_deck(header, netlist, level, compares):
    """Compares of the charge path with CP_OUT held at level. The in-step compare gives the PFD's delays."""
    ref_edges, fb_edges = [], []
    for name, phase, start in compares:
        ref, fb = edges_of(phase, start)
        fall = max(ref, fb) + FALL_NS
        ref_edges += [ref, fall]
        fb_edges += [fb, fall]
    stop = max(ref_edges) + 10.0

    lines = [
        f"model bench: compares of the charge path at {level:g} V",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/charge_path.spice",
        "",
        "vdda VDDA 0 {vdd}",
        "vddd VDDD 0 {vdd}",
        "ibias VDDA IBIAS 10u",
        f"vref ref_source 0 pwl(\n+ {pwl(ref_edges)})",
        "rref ref_source REF 1k",
        f"vfb fb_source 0 pwl(\n+ {pwl(fb_edges)})",
        "rfb fb_source FB 1k",
        f"vreset reset_source 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vdd}})",
        "rreset reset_source RESETN 1k",
        "vtm_up TM_UP 0 0",
        "vtm_dn TM_DN 0 0",
        "vtm_meas TM_MEAS 0 0",
        "varm ARM 0 {vdd}",
        "vpd PD 0 0",
        "ctest_pad TEST 0 1p",
        "rtest_pad TEST 0 10meg",
        "xdut VDDA VDDD 0 REF FB ARM PD IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST REF_C UPDN charge_path",
        f"vprobe CP_OUT 0 {level:g}",
        "",
        ".save i(vprobe) v(xdut.ref_b) v(xdut.fb_b) v(xdut.up) v(xdut.dn)",
        f".tran 50p {stop:g}n 0 200p",
        "",
    ]
    # Times are measured as differences, because ngspice prints 6 digits and an absolute time at 1 us would keep 10 ps
    half = "val={vdd/2}"
    for index, (name, phase, start) in enumerate(compares, start=1):
        begin, end = window_of(phase, start)
        lines += [
            f".meas tran ref_{name} when v(xdut.ref_b)={{vdd/2}} rise={index}",
            f".meas tran phase_{name} trig v(xdut.ref_b) {half} rise={index} targ v(xdut.fb_b) {half} rise={index}",
        ]
        if name == STEP:
            after = f"td={begin:g}n"
            lines += [
                f".meas tran up_delay trig v(xdut.ref_b) {half} rise=1 {after} targ v(xdut.up) {half} rise=1 {after}",
                f".meas tran dn_delay trig v(xdut.fb_b) {half} rise=1 {after} targ v(xdut.dn) {half} rise=1 {after}",
                f".meas tran up_width trig v(xdut.up) {half} rise=1 {after} targ v(xdut.up) {half} fall=1 {after}",
                f".meas tran dn_width trig v(xdut.dn) {half} rise=1 {after} targ v(xdut.dn) {half} fall=1 {after}",
            ]
        else:
            lines.append(f".meas tran q_{name} integ i(vprobe) from={begin:g}n to={end:g}n")
    lines += ["", ".end", ""]
    return "\n".join(lines)


def compare_measures(compares):
    names = []
    for name, _, _ in compares:
        names += [f"ref_{name}", f"phase_{name}"]
        names += ["up_delay", "dn_delay", "up_width", "dn_width"] if name == STEP else [f"q_{name}"]
    return names


def dc_deck(header, netlist):
    """The pump with the follower on DUMP, its steering gates held at the rails: UP alone, DN alone, then idle."""
    sweep = f"dc vcp {LEVELS[0]:g} {LEVELS[-1]:g} {LEVELS[1] - LEVELS[0]:g}"
    lines = [
        "model bench: DC currents of the pump",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdda VDDA 0 {vdd}",
        "ibias VDDA IBIAS 10u",
        ".param upon=1 dnon=0",
        "vguo GUO 0 {vdd*(1-upon)}",
        "vgud GUD 0 {vdd*upon}",
        "vgdo GDO 0 {vdd*dnon}",
        "vgdd GDD 0 {vdd*(1-dnon)}",
        f"vcp CP_OUT 0 {REFERENCE_LEVEL:g}",
        f"vtest TEST 0 {REFERENCE_LEVEL:g}",
        "vtm_meas TM_MEAS 0 0",
        "xpump VDDA 0 IBIAS 0 TM_MEAS GUO GUD GDO GDD SU SD CP_OUT TEST DUMP VBP VBP VBN pump",
        "xfollower VDDA 0 CP_OUT DUMP DUMP VBP follower",
        "",
        ".control",
        "* UP alone on the output",
        sweep,
    ]
    lines += [f"meas dc i_up_{level_tag(level)} find i(vcp) at={level:g}" for level in LEVELS]
    lines += ["", "* DN alone on the output", "alterparam upon=0", "alterparam dnon=1", "reset", sweep]
    lines += [f"meas dc i_dn_{level_tag(level)} find i(vcp) at={level:g}" for level in LEVELS]
    lines += ["", "* Both on DUMP", "alterparam dnon=0", "reset", sweep,
              f"meas dc i_leak find i(vcp) at={REFERENCE_LEVEL:g}", "quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def leakage_deck(header, netlist, template, mode):
    """The leakage testbench in one of its modes, at the reference level, with the signoff header and
    netlist in place of its include."""
    include = ".include ../spice/charge_path.spice"
    for line in (include, ".param vout=0.35", ".param mode=0"):
        if template.count(line) != 1:
            raise ValueError(f"the leakage testbench has {template.count(line)} copies of {line!r}, expected one")
    deck = template.replace(include, f".include {header}\n.include {netlist}\n.include {ROOT}/spice/charge_path.spice")
    deck = deck.replace(".param vout=0.35", f".param vout={REFERENCE_LEVEL:g}")
    return deck.replace(".param mode=0", f".param mode={mode:d}")


def sleep_current(currents_na):
    """Leakage into CP_OUT while asleep, in A: the power-down case of the larger magnitude, with its sign."""
    if not currents_na:
        raise ValueError("no power-down leakage")
    return max(currents_na, key=abs) * 1e-9


def dc_measures():
    return ([f"i_up_{level_tag(level)}" for level in LEVELS] + [f"i_dn_{level_tag(level)}" for level in LEVELS]
            + ["i_leak"])


def parse_measures(text, names):
    """Read `name = value` lines of an ngspice log. Every name must be there once, as a finite number."""
    for line in text.splitlines():
        if re.search(r"\berror\b|failed|Transient op", line, re.IGNORECASE):
            raise ValueError(f"ngspice: {line.strip()}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"measure {name}: found {len(found)} values")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"measure {name}: not finite")
        values[name] = value
    return values


def current_parameters(dc):
    """Source and sink at the reference level and their slopes with the output, from the DC run.

    The slope is the chord from the lowest to the highest level. The sink's
    measured current flows out of CP_OUT, so its sign is turned.
    """
    low, high = LEVELS[0], LEVELS[-1]
    up = {level: dc[f"i_up_{level_tag(level)}"] for level in LEVELS}
    dn = {level: -dc[f"i_dn_{level_tag(level)}"] for level in LEVELS}
    if min(up.values()) <= 0 or min(dn.values()) <= 0:
        raise ValueError(f"pumping currents not positive: UP {up}, DN {dn}")
    return {
        "I_UP": up[REFERENCE_LEVEL],
        "I_DN": dn[REFERENCE_LEVEL],
        "G_UP": (up[high] - up[low]) / (high - low),
        "G_DN": (dn[high] - dn[low]) / (high - low),
        "V_REF": REFERENCE_LEVEL,
        "I_LEAK": dc["i_leak"],
    }


def pfd_parameters(measures):
    """Reset delay and skew from the in-step compare.

    The skew is the FB-to-DN delay less the REF-to-UP delay. The reset delay
    is the width of the pulse that rose later, which is the time from the
    later flip-flop being set to both being cleared.
    """
    phase = measures[f"phase_{STEP}"]
    if abs(phase) > 20e-12:
        raise ValueError(f"the in-step compare has {phase * 1e12:.1f} ps between REF and FB")
    up_delay, dn_delay = measures["up_delay"], measures["dn_delay"]
    if min(up_delay, dn_delay, measures["up_width"], measures["dn_width"]) <= 0:
        raise ValueError("PFD delays or pulse widths not positive")
    dn_later = phase + dn_delay > up_delay
    return {"T_RESET": measures["dn_width"] if dn_later else measures["up_width"], "T_SKEW": dn_delay - up_delay}


def read_compares(measures, compares, level):
    """The transistors' compares, in SI units, each with its output level and window."""
    found = []
    for name, phase, start in compares:
        if name == STEP:
            continue
        ref, measured = measures[f"ref_{name}"], measures[f"phase_{name}"]
        if (measured > 0) != (phase > 0) or abs(measured * 1e9 - phase) > 0.2 * abs(phase):
            raise ValueError(f"compare {name} at {level:g} V: phase error {measured * 1e9:.3f} ns at the PFD pins")
        begin, end = window_of(phase, start)
        found.append({"name": name, "level": level, "ref": ref, "fb": ref + measured, "phase": measured,
                      "start": begin * 1e-9, "stop": end * 1e-9, "charge": measures[f"q_{name}"]})
    return found


def stimulus(compares):
    """Lines of the model testbench's stimulus: REF, FB, window start and stop in ns, and the output level.

    Each compare gets a slot of its own, because the transistor runs reuse the
    same times, and keeps its edges' place in its window.
    """
    lines = []
    for index, item in enumerate(compares):
        shift = (index + 1) * MODEL_SLOT_NS - item["start"] * 1e9
        times = [item[key] * 1e9 + shift for key in ("ref", "fb", "start", "stop")]
        if times[3] - times[2] >= MODEL_SLOT_NS:
            raise ValueError(f"compare {item['name']} is longer than a model slot")
        lines.append(" ".join(f"{moment:.6f}" for moment in times) + f" {item['level']:.4f}\n")
    return "".join(lines)


def parse_model_charges(text, count):
    """Charges that compare_tb printed, in order. Every compare must be there once."""
    found = {int(index): float(value)
             for index, value in re.findall(rf"^compare (\d+) charge = ({NUMBER})\s*$", text, re.MULTILINE)}
    total = re.findall(r"^compares = (\d+)\s*$", text, re.MULTILINE)
    if sorted(found) != list(range(1, count + 1)) or total != [str(count)]:
        raise ValueError(f"model run gave charges for compares {sorted(found)}, expected 1 to {count}")
    return [found[index] for index in range(1, count + 1)]


def fixed_charges(compares, plain):
    """Fixed charge per compare for each sign: the transistors' +-500 ps charges less the model's current terms."""
    by_name = {(item["name"], item["level"]): (item, charge) for item, charge in zip(compares, plain)}
    up_item, up_plain = by_name[("p500ps", REFERENCE_LEVEL)]
    dn_item, dn_plain = by_name[("m500ps", REFERENCE_LEVEL)]
    return up_item["charge"] - up_plain, dn_item["charge"] - dn_plain


def relative_error_pct(value, reference):
    if reference == 0:
        raise ValueError("reference charge is zero")
    return abs(value - reference) / abs(reference) * 100


def worst_error(compares, model):
    """Worst |Q_model - Q_transistor| / |Q_transistor| in percent, with the compare and level that give it."""
    if not compares or len(compares) != len(model):
        raise ValueError(f"{len(compares)} compares against {len(model)} model charges")
    errors = [(relative_error_pct(charge, item["charge"]), item["name"], item["level"])
              for item, charge in zip(compares, model)]
    return max(errors, key=lambda error: error[0])


def ideal_error(compares, model):
    """Worse of the model's +-500 ps charges against 20 uA times the phase error, in percent."""
    errors = [relative_error_pct(charge, PUMP_CURRENT * item["phase"])
              for item, charge in zip(compares, model) if item["name"] in ("p500ps", "m500ps")]
    if len(errors) != 2:
        raise ValueError("the +500 ps and -500 ps compares are missing")
    return max(errors)


def read_trace(path):
    """Read a loop trace: a header of names and numbers, then time in us and frequency in Hz."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 3 or header[0] != "#" or len(header) % 2 != 1:
            raise ValueError(f"{path}: no trace header")
        try:
            fields = {name: float(value) for name, value in zip(header[1::2], header[2::2])}
        except ValueError:
            raise ValueError(f"{path}: garbled trace header") from None
        times, frequencies = [], []
        for number, line in enumerate(handle, start=2):
            columns = line.split()
            if len(columns) < 2:
                raise ValueError(f"{path}:{number}: {len(columns)} fields")
            try:
                moment, frequency = float(columns[0]), float(columns[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not (math.isfinite(moment) and math.isfinite(frequency)):
                raise ValueError(f"{path}:{number}: non-finite value")
            if times and moment <= times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(moment)
            frequencies.append(frequency)
    return fields, times, frequencies


def header_field(fields, name, path):
    if name not in fields:
        raise ValueError(f"{path}: the trace header has no {name}")
    return fields[name]


def settle_time(times, frequencies, start, stop, target, band):
    """Time after start at which the frequency enters target +- band and stays there until stop.

    Returns None when the last sample before stop is outside the band. Raises
    ValueError when no sample lies between start and stop.
    """
    inside = [(moment, abs(frequency - target) <= band)
              for moment, frequency in zip(times, frequencies) if start <= moment <= stop]
    if not inside:
        raise ValueError(f"no samples from {start} to {stop}")
    if not inside[-1][1]:
        return None
    entered = start
    for moment, good in inside:
        if not good:
            entered = None
        elif entered is None:
            entered = moment
    return entered - start


def hop_figures(path, reference_hz=1e6):
    """Start-up lock time and hop settling time of a hop trace, in us.

    The loop must be locked to the first channel before the hop, or the hop
    measures nothing. The settling time is None when the loop never settles.
    """
    fields, times, frequencies = read_trace(path)
    hop_us, channel = header_field(fields, "hop_us", path), int(header_field(fields, "channel", path))
    locked = settle_time(times, frequencies, 0.0, hop_us, channel * reference_hz, BAND_HZ)
    if locked is None:
        raise ValueError(f"the loop is not locked to channel {channel} at the hop")
    if times[-1] <= hop_us:
        raise ValueError("the trace ends before the hop")
    settled = settle_time(times, frequencies, hop_us, times[-1], (channel + 1) * reference_hz, BAND_HZ)
    return locked, settled, times[-1] - hop_us


def relock_figures(path, reference_hz=1e6):
    """Relock time after the wake of a sleep trace, and the window after the wake, in us.

    The loop must be locked before it sleeps. The relock time is None when the
    loop never returns within BAND_HZ of its channel.
    """
    fields, times, frequencies = read_trace(path)
    sleep_us, wake_us = header_field(fields, "sleep_us", path), header_field(fields, "wake_us", path)
    target = int(header_field(fields, "channel", path)) * reference_hz
    if wake_us <= sleep_us:
        raise ValueError(f"{path}: wakes at {wake_us} us, before it sleeps at {sleep_us} us")
    if settle_time(times, frequencies, 0.0, sleep_us, target, BAND_HZ) is None:
        raise ValueError(f"the loop is not locked when it goes to sleep at {sleep_us} us")
    if times[-1] <= wake_us:
        raise ValueError("the trace ends before the wake")
    return settle_time(times, frequencies, wake_us, times[-1], target, BAND_HZ), times[-1] - wake_us


def run(command, log, cwd):
    print(f"model: {' '.join(str(part) for part in command[:3])} ...", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}:\n{text[-2000:]}")
    return text


def icarus(folder, top, sources, parameters, name, plusargs):
    binary = folder / f"{name}.vvp"
    defines = [f"-P{top}.{key}={value if isinstance(value, int) else format(value, '.9e')}"
               for key, value in parameters.items()]
    run(["iverilog", "-g2012", "-o", binary, *defines, *sources], folder / f"{name}.compile.log", folder)
    return run(["vvp", "-n", binary, *plusargs], folder / f"{name}.log", folder)


def simulate(folder, decks, jobs):
    """Run each ngspice deck in folder, jobs at a time, and return their logs by name."""
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = {name: pool.submit(run, ["ngspice", "-b", f"{name}.sp"], folder / f"{name}.log", folder)
                for name in decks}
        return {name: log.result() for name, log in logs.items()}


def print_parameters(parameters, dc):
    for level in LEVELS:
        print(f"i_up_{level_tag(level)}_ua = {dc[f'i_up_{level_tag(level)}'] * 1e6:.5g}")
        print(f"i_dn_{level_tag(level)}_ua = {-dc[f'i_dn_{level_tag(level)}'] * 1e6:.5g}")
    print(f"i_up_ua = {parameters['I_UP'] * 1e6:.5g}")
    print(f"i_dn_ua = {parameters['I_DN'] * 1e6:.5g}")
    print(f"up_slope_pct_per_100mv = {parameters['G_UP'] * 0.1 / parameters['I_UP'] * 100:.4g}")
    print(f"dn_slope_pct_per_100mv = {parameters['G_DN'] * 0.1 / parameters['I_DN'] * 100:.4g}")
    print(f"reset_delay_ps = {parameters['T_RESET'] * 1e12:.5g}")
    print(f"skew_ps = {parameters['T_SKEW'] * 1e12:.4g}")
    print(f"q_fixed_up_fc = {parameters['Q_FIXED_UP'] * 1e15:.4g}")
    print(f"q_fixed_dn_fc = {parameters['Q_FIXED_DN'] * 1e15:.4g}")
    print(f"i_leak_pa = {parameters['I_LEAK'] * 1e12:.4g}")


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    arguments = options.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    model_sources = [ROOT / "model" / "compare_model.sv"]

    # Simulate the block runs and the judged compares on the transistors
    parameter_compares = schedule(PARAMETER_NS)
    judged_compares = schedule(JUDGED_NS)
    decks = {f"compares_{level_tag(level)}": compare_deck(header, netlist, level, judged_compares) for level in LEVELS}
    decks["parameters"] = compare_deck(header, netlist, REFERENCE_LEVEL, parameter_compares)
    decks["dc"] = dc_deck(header, netlist)
    for mode in SLEEP_MODES:
        decks[f"leakage_{mode}"] = leakage_deck(header, netlist, LEAKAGE_DECK.read_text(), mode)
    logs = simulate(folder, decks, max(1, arguments.jobs))

    # Take the model's parameters from the block runs
    dc = parse_measures(logs["dc"], dc_measures())
    measures = parse_measures(logs["parameters"], compare_measures(parameter_compares))
    parameters = dict(current_parameters(dc), **pfd_parameters(measures))
    fixing = read_compares(measures, parameter_compares, REFERENCE_LEVEL)
    judged = []
    for level in LEVELS:
        name = f"compares_{level_tag(level)}"
        judged += read_compares(parse_measures(logs[name], compare_measures(judged_compares)), judged_compares, level)

    # Close the +-500 ps compares with the fixed charges, then run the model on every compare
    (folder / "stimulus.txt").write_text(stimulus(fixing + judged))
    tb = [ROOT / "bench" / "model" / "compare_tb.sv", *model_sources]
    plusargs = [f"+stimulus={folder / 'stimulus.txt'}"]
    plain = parse_model_charges(icarus(folder, "compare_tb", tb, parameters, "plain", plusargs), len(fixing) + len(judged))
    parameters["Q_FIXED_UP"], parameters["Q_FIXED_DN"] = fixed_charges(fixing, plain[:len(fixing)])
    model = parse_model_charges(icarus(folder, "compare_tb", tb, parameters, "model", plusargs), len(fixing) + len(judged))

    # Report the parameters and each compare
    print_parameters(parameters, dc)
    for item, charge in zip(fixing + judged, model):
        name = f"{item['name']}_{level_tag(item['level'])}"
        print(f"phase_{name}_ps = {item['phase'] * 1e12:.6g}")
        print(f"q_transistor_{name}_fc = {item['charge'] * 1e15:.6g}")
        print(f"q_model_{name}_fc = {charge * 1e15:.6g}")
    error, worst, level = worst_error(judged, model[len(fixing):])
    worst_phase = next(phase for name, phase, _ in judged_compares if name == worst)
    print(f"model: worst compare {worst} at {level:g} V")
    print(f"charge_error_pct = {error:.4g}")
    print(f"worst_phase_ns = {worst_phase:g}")
    print(f"worst_level_v = {level:g}")
    print(f"ideal_error_pct = {ideal_error(fixing, model[:len(fixing)]):.4g}")

    # Hop the model loop by one channel with this corner's parameters
    loop = [ROOT / "bench" / "model" / "hop_tb.sv", ROOT / "model" / "synth_loop.sv", *model_sources]
    hop_parameters = dict(parameters, CHANNEL=CHANNEL, HOP_US=HOP_US, STOP_US=STOP_US)
    icarus(folder, "hop_tb", loop, hop_parameters, "hop", [f"+trace={folder / 'hop.dat'}"])
    locked, settled, window = hop_figures(folder / "hop.dat")
    print(f"lock_us = {locked:.4g}")
    if settled is None:
        print(f"the loop had not settled {window:.0f} us after the hop")
        settled = window
    print(f"settle_us = {settled:.4g}")

    # Sleep 1 ms on the measured power-down leakage, wake, and relock with and without the aligned resume
    sleeping = [parse_measures(logs[f"leakage_{mode}"], SLEEP_MEASURES)["cp_na"] for mode in SLEEP_MODES]
    parameters["I_SLEEP"] = sleep_current(sleeping)
    print(f"i_sleep_pa = {parameters['I_SLEEP'] * 1e12:.4g}")
    print(f"sleep_drift_mv_per_ms = {parameters['I_SLEEP'] / FILTER_FARADS:.4g}")
    loop = [ROOT / "bench" / "model" / "relock_tb.sv", ROOT / "model" / "synth_loop.sv", *model_sources]
    runs = {"relock_aligned": dict(ALIGNED=1)}
    runs.update({f"relock_phase_{round(phase * 100):02d}": dict(ALIGNED=0, RESUME_PHASE=phase)
                 for phase in RESUME_PHASES})
    sleep = dict(parameters, CHANNEL=CHANNEL, SLEEP_US=SLEEP_US, ASLEEP_US=ASLEEP_US,
                 STOP_US=SLEEP_US + ASLEEP_US + AWAKE_US)
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        for job in [pool.submit(icarus, folder, "relock_tb", loop, dict(sleep, **resume), name,
                                [f"+trace={folder / (name + '.dat')}"]) for name, resume in runs.items()]:
            job.result()
    relock = {}
    for name in runs:
        relock[name], window = relock_figures(folder / f"{name}.dat")
        if relock[name] is None:
            print(f"{name}: the loop had not relocked {window:.0f} us after the wake")
            relock[name] = window
        print(f"{name}_us = {relock[name]:.4g}")
    print(f"relock_us = {relock['relock_aligned']:.4g}")
    print(f"relock_unaligned_us = {max(value for name, value in relock.items() if name != 'relock_aligned'):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
