#!/usr/bin/env python3
"""Model bench against the charge path"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PUMP_CURRENT = 20e-6
OUTPUT_LEVEL = 0.35

# Compares: name, phase error in ns (positive when REF leads), earlier edge in ns.
# Each is given 300 ns after its later edge to settle, and REF and FB fall after the window.
COMPARES = [
    ("p500ps", 0.5, 300.0),
    ("m500ps", -0.5, 800.0),
    ("p5ns", 5.0, 1300.0),
    ("m5ns", -5.0, 1800.0),
    ("p200ns", 200.0, 2300.0),
    ("m200ns", -200.0, 3000.0),
]
RESET_NS = 200.0
SETTLE_NS = 300.0
FALL_NS = 350.0
EDGE_NS = 0.2
CURRENT_WINDOW_NS = (50.0, 150.0)
LEAK_WINDOW_NS = (3700.0, 4000.0)
STOP_NS = 4000.0

# Hop of the loop model
CHANNEL = 915
HOP_US = 400.0
STOP_US = 1000.0
BAND_HZ = 10e3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def deck(header, netlist):
    """The transistor deck: the six compares, the pumping currents and the idle leakage."""
    ref_edges, fb_edges = [], []
    for name, phase, start in COMPARES:
        ref, fb = edges_of(phase, start)
        fall = max(ref, fb) + FALL_NS
        ref_edges += [ref, fall]
        fb_edges += [fb, fall]

    lines = [
        "model bench: compares of the charge path at 0.35 V",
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
        "ctest_pad TEST 0 1p",
        "rtest_pad TEST 0 10meg",
        "xdut VDDA VDDD 0 REF FB IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST charge_path",
        f"vprobe CP_OUT 0 {OUTPUT_LEVEL}",
        "",
        ".save i(vprobe) v(xdut.ref_b) v(xdut.fb_b) v(xdut.up) v(xdut.dn)",
        f".tran 50p {STOP_NS:g}n 0 200p",
        "",
    ]
    # Times are measured as differences, because ngspice prints 6 digits and an absolute time at 1 us would keep 10 ps
    half = "val={vdd/2}"
    for index, (name, phase, start) in enumerate(COMPARES, start=1):
        begin, end = window_of(phase, start)
        lines += [
            f".meas tran ref_{name} when v(xdut.ref_b)={{vdd/2}} rise={index}",
            f".meas tran phase_{name} trig v(xdut.ref_b) {half} rise={index} targ v(xdut.fb_b) {half} rise={index}",
            f".meas tran q_{name} integ i(vprobe) from={begin:g}n to={end:g}n",
        ]
        if abs(phase) < 10:
            after = f"td={begin:g}n"
            later = "dn" if phase > 0 else "up"
            lines += [
                f".meas tran up_delay_{name} trig v(xdut.ref_b) {half} rise=1 {after} "
                f"targ v(xdut.up) {half} rise=1 {after}",
                f".meas tran dn_delay_{name} trig v(xdut.fb_b) {half} rise=1 {after} "
                f"targ v(xdut.dn) {half} rise=1 {after}",
                f".meas tran width_{name} trig v(xdut.{later}) {half} rise=1 {after} "
                f"targ v(xdut.{later}) {half} fall=1 {after}",
            ]
        elif phase > 0:
            lines.append(f".meas tran i_up avg i(vprobe) from={start + CURRENT_WINDOW_NS[0]:g}n "
                         f"to={start + CURRENT_WINDOW_NS[1]:g}n")
        else:
            lines.append(f".meas tran i_dn avg i(vprobe) from={start + CURRENT_WINDOW_NS[0]:g}n "
                         f"to={start + CURRENT_WINDOW_NS[1]:g}n")
    lines += [f".meas tran i_leak avg i(vprobe) from={LEAK_WINDOW_NS[0]:g}n to={LEAK_WINDOW_NS[1]:g}n", "", ".end", ""]
    return "\n".join(lines)


def expected_measures():
    names = ["i_up", "i_dn", "i_leak"]
    for name, phase, _ in COMPARES:
        names += [f"ref_{name}", f"phase_{name}", f"q_{name}"]
        if abs(phase) < 10:
            names += [f"up_delay_{name}", f"dn_delay_{name}", f"width_{name}"]
    return names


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


def take_parameters(measures):
    """Model parameters and the transistors' compares from the measures, in SI units.

    The reset delay is the width of the later pulse, and the skew is the PFD's
    FB-to-DN delay less its REF-to-UP delay, each averaged over the four short
    compares.
    """
    compares, widths, skews = [], [], []
    for name, phase, start in COMPARES:
        ref, measured = measures[f"ref_{name}"], measures[f"phase_{name}"]
        begin, end = window_of(phase, start)
        if (measured > 0) != (phase > 0) or abs(measured * 1e9 - phase) > 0.2 * abs(phase):
            raise ValueError(f"compare {name}: phase error {measured * 1e9:.3f} ns at the PFD pins")
        compares.append({"name": name, "ref": ref, "fb": ref + measured, "phase": measured, "start": begin * 1e-9,
                         "stop": end * 1e-9, "charge": measures[f"q_{name}"]})
        if abs(phase) < 10:
            widths.append(measures[f"width_{name}"])
            skews.append(measures[f"dn_delay_{name}"] - measures[f"up_delay_{name}"])
    parameters = {
        "I_UP": measures["i_up"],
        "I_DN": -measures["i_dn"],
        "T_RESET": sum(widths) / len(widths),
        "T_SKEW": sum(skews) / len(skews),
        "I_LEAK": measures["i_leak"],
    }
    if parameters["I_UP"] <= 0 or parameters["I_DN"] <= 0 or parameters["T_RESET"] <= 0:
        raise ValueError(f"pumping currents or reset delay not positive: {parameters}")
    return parameters, compares


def stimulus(compares):
    """Lines of the model testbench's stimulus: REF, FB, window start and stop, in ns."""
    return "".join(f"{item['ref'] * 1e9:.6f} {item['fb'] * 1e9:.6f} {item['start'] * 1e9:.6f} "
                   f"{item['stop'] * 1e9:.6f}\n" for item in compares)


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
    by_name = {item["name"]: (item, charge) for item, charge in zip(compares, plain)}
    up_item, up_plain = by_name["p500ps"]
    dn_item, dn_plain = by_name["m500ps"]
    return up_item["charge"] - up_plain, dn_item["charge"] - dn_plain


def relative_error_pct(value, reference):
    if reference == 0:
        raise ValueError("reference charge is zero")
    return abs(value - reference) / abs(reference) * 100


def worst_error(compares, model):
    """Worst |Q_model - Q_transistor| / |Q_transistor| in percent, and the compare that gives it."""
    errors = [(relative_error_pct(charge, item["charge"]), item["name"]) for item, charge in zip(compares, model)]
    return max(errors)


def ideal_error(compares, model):
    """Worse of the model's +-500 ps charges against 20 uA times the phase error, in percent."""
    errors = [relative_error_pct(charge, PUMP_CURRENT * item["phase"])
              for item, charge in zip(compares, model) if item["name"] in ("p500ps", "m500ps")]
    if len(errors) != 2:
        raise ValueError("the +500 ps and -500 ps compares are missing")
    return max(errors)


def read_trace(path):
    """Read the hop trace: a header with the hop time and channel, then time in us and frequency in Hz."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 5 or header[0] != "#" or header[1] != "hop_us" or header[3] != "channel":
            raise ValueError(f"{path}: no trace header")
        hop_us, channel = float(header[2]), int(header[4])
        times, frequencies = [], []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) < 2:
                raise ValueError(f"{path}:{number}: {len(fields)} fields")
            try:
                moment, frequency = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not (math.isfinite(moment) and math.isfinite(frequency)):
                raise ValueError(f"{path}:{number}: non-finite value")
            if times and moment <= times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(moment)
            frequencies.append(frequency)
    return hop_us, channel, times, frequencies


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
    hop_us, channel, times, frequencies = read_trace(path)
    locked = settle_time(times, frequencies, 0.0, hop_us, channel * reference_hz, BAND_HZ)
    if locked is None:
        raise ValueError(f"the loop is not locked to channel {channel} at the hop")
    if times[-1] <= hop_us:
        raise ValueError("the trace ends before the hop")
    settled = settle_time(times, frequencies, hop_us, times[-1], (channel + 1) * reference_hz, BAND_HZ)
    return locked, settled, times[-1] - hop_us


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    model_sources = [ROOT / "model" / "compare_model.sv"]

    # Simulate the compares on the transistors
    (folder / "compares.sp").write_text(deck(header, netlist))
    log = run(["ngspice", "-b", "compares.sp"], folder / "compares.log", folder)
    parameters, compares = take_parameters(parse_measures(log, expected_measures()))

    # Run the model with the current terms alone, then with the fixed charges that close the +-500 ps gap
    (folder / "stimulus.txt").write_text(stimulus(compares))
    tb = [ROOT / "bench" / "model" / "compare_tb.sv", *model_sources]
    plusargs = [f"+stimulus={folder / 'stimulus.txt'}"]
    plain = parse_model_charges(icarus(folder, "compare_tb", tb, parameters, "plain", plusargs), len(compares))
    parameters["Q_FIXED_UP"], parameters["Q_FIXED_DN"] = fixed_charges(compares, plain)
    model = parse_model_charges(icarus(folder, "compare_tb", tb, parameters, "model", plusargs), len(compares))

    # Report the parameters and each compare
    print(f"i_up_ua = {parameters['I_UP'] * 1e6:.5g}")
    print(f"i_dn_ua = {parameters['I_DN'] * 1e6:.5g}")
    print(f"reset_delay_ps = {parameters['T_RESET'] * 1e12:.5g}")
    print(f"skew_ps = {parameters['T_SKEW'] * 1e12:.4g}")
    print(f"q_fixed_up_fc = {parameters['Q_FIXED_UP'] * 1e15:.4g}")
    print(f"q_fixed_dn_fc = {parameters['Q_FIXED_DN'] * 1e15:.4g}")
    print(f"i_leak_pa = {parameters['I_LEAK'] * 1e12:.4g}")
    for item, charge in zip(compares, model):
        print(f"phase_{item['name']}_ps = {item['phase'] * 1e12:.6g}")
        print(f"q_transistor_{item['name']}_fc = {item['charge'] * 1e15:.6g}")
        print(f"q_model_{item['name']}_fc = {charge * 1e15:.6g}")
    error, worst = worst_error(compares, model)
    print(f"worst compare: {worst}")
    print(f"charge_error_pct = {error:.4g}")
    print(f"ideal_error_pct = {ideal_error(compares, model):.4g}")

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


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
