#!/usr/bin/env python3
"""Datasheet curves, from the runs that make datasheet leaves under build/datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "post"))
from edges import read_columns  # noqa: E402

CORNERS = ["typ_1p20V_27C", "slow_1p05V_m40C", "slow_1p05V_85C", "fast_1p32V_m40C", "fast_1p32V_85C"]
TYPICAL = "typ_1p20V_27C"
SIZE = (7.0, 4.2)
DPI = 90


def run_folder(out, group, bench, run):
    folder = Path(out) / group / "spec" / bench / run
    if not folder.is_dir():
        raise FileNotFoundError(f"no run {folder}")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}", flush=True)


def prescaler(out, doc):
    data = read_columns(run_folder(out, "prescaler", "prescaler_1g", "slow_1p05V_m40C_fck_1000meg") / "count_1g.dat",
                        names=["ck", "po", "nprev", "nnext"])
    time_ns = [value * 1e9 for value in data["time"]]
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 5.0), sharey=True)
    # one window in divide-by-5 and one in divide-by-4, from the bench's plan
    for axis, (start, stop, title) in zip(axes, [(12.0, 24.0, "divide-by-5"), (42.0, 54.0, "divide-by-4")]):
        keep = [index for index, value in enumerate(time_ns) if start <= value <= stop]
        for name, label, offset in [("ck", "CK", 4.5), ("nprev", "n1", 3.0), ("nnext", "n3", 1.5), ("po", "PO buffered", 0.0)]:
            axis.plot([time_ns[index] for index in keep], [data[name][index] + offset for index in keep], label=label, linewidth=1)
        axis.set_title(f"{title}, 1000 MHz, slow, 1.05 V, -40 C", fontsize=9)
        axis.set_yticks([])
        axis.set_xlabel("time (ns)")
    axes[0].legend(fontsize=7, loc="upper right", ncol=4)
    save(figure, Path(doc) / "datasheet_prescaler.png")


def pump_current(out, doc):
    figure, (currents, mismatch) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        data = read_columns(run_folder(out, "pump", "pump_dc", corner) / "pump_dc_sweep.dat", "v-sweep",
                            ["dc1.i_up", "i_dn", "mismatch"])
        volts = data["v-sweep"]
        line, = currents.plot(volts, data["dc1.i_up"], label=f"{corner} UP")
        currents.plot(volts, data["i_dn"], linestyle="--", color=line.get_color())
        mismatch.plot(volts, data["mismatch"], color=line.get_color(), label=corner)
    currents.set_xlabel("CP_OUT (V)")
    currents.set_ylabel("current (uA), UP solid, DN dashed")
    mismatch.set_xlabel("CP_OUT (V)")
    mismatch.set_ylabel("UP/DN mismatch (%)")
    mismatch.axhline(4, color="grey", linewidth=0.8)
    mismatch.axhline(-4, color="grey", linewidth=0.8)
    mismatch.legend(fontsize=6)
    save(figure, Path(doc) / "datasheet_pump_current.png")


def loops(out, doc):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True)
    for bench, label in [("follower_loop", "follower"), ("bias_loop", "bias loop")]:
        for level in ["0.3", "0.4"]:
            data = read_columns(run_folder(out, "typical", bench, f"{TYPICAL}_vout_{level}") / "loop_gain.dat",
                                "frequency", ["loop_db", "loop_deg"])
            gain.semilogx(data["frequency"], data["loop_db"], label=f"{label}, {level} V")
            phase.semilogx(data["frequency"], data["loop_deg"], label=f"{label}, {level} V")
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    save(figure, Path(doc) / "datasheet_loops.png")


def noise(out, doc):
    data = read_columns(run_folder(out, "typical", "pump_noise", TYPICAL) / "pump_noise.dat", "frequency",
                        ["noise1.up_pa", "dn_pa"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(data["frequency"], data["noise1.up_pa"], label="UP source to CP_OUT")
    axis.loglog(data["frequency"], data["dn_pa"], label="DN sink to CP_OUT")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output current noise (pA/sqrt(Hz))")
    axis.set_title("estimate from .noise, typical, CP_OUT at 0.35 V", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, Path(doc) / "datasheet_noise.png")


def model_figures(out):
    """Figures that the model bench printed at typical."""
    text = (run_folder(out, "typical", "model", TYPICAL) / "command.log").read_text()
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value and name.isidentifier():
            figures[name] = float(value)
    return figures


def charge(out, doc):
    figures = model_figures(out)
    names = [name[len("phase_"):-len("_ps")] for name in figures
             if name.startswith("phase_") and name.endswith("_0p35_ps")]
    if len(names) != 12:
        raise ValueError(f"the model bench printed {len(names)} compares at 0.35 V, not 12")
    figure, (magnitude, error) = plt.subplots(1, 2, figsize=SIZE)
    for sign, marker in [(1, "o"), (-1, "s")]:
        chosen = sorted((abs(figures[f"phase_{name}_ps"]), name) for name in names if figures[f"phase_{name}_ps"] * sign > 0)
        phase_ns = [phase / 1e3 for phase, _ in chosen]
        transistor = [abs(figures[f"q_transistor_{name}_fc"]) for _, name in chosen]
        model = [abs(figures[f"q_model_{name}_fc"]) for _, name in chosen]
        label = "REF leads" if sign > 0 else "FB leads"
        magnitude.loglog(phase_ns, transistor, marker=marker, linestyle="none", label=f"transistors, {label}")
        magnitude.loglog(phase_ns, model, marker="x", linestyle="-", label=f"model, {label}")
        ideal = [20e-6 * phase * 1e-9 * 1e15 for phase in phase_ns]
        error.semilogx(phase_ns, [100 * (q - i) / i for q, i in zip(transistor, ideal)], marker=marker, label=f"transistors, {label}")
        error.semilogx(phase_ns, [100 * (q - i) / i for q, i in zip(model, ideal)], marker="x", linestyle="--", label=f"model, {label}")
    magnitude.set_title("typical, CP_OUT held at 0.35 V", fontsize=9)
    magnitude.set_xlabel("|phase error| (ns)")
    magnitude.set_ylabel("|charge per compare| (fC)")
    magnitude.legend(fontsize=6)
    error.set_xlabel("|phase error| (ns)")
    error.set_ylabel("against 20 uA x phase error (%)")
    error.axhline(0, color="grey", linewidth=0.8)
    error.legend(fontsize=6)
    save(figure, Path(doc) / "datasheet_charge.png")


def hop(out, doc):
    path = run_folder(out, "typical", "model", TYPICAL) / "hop.dat"
    lines = path.read_text().splitlines()
    words = lines[0].split()
    if words[:2] != ["#", "hop_us"] or words[3] != "channel":
        raise ValueError(f"{path} has no hop header")
    hop_us, channel = float(words[2]), int(words[4])
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    target = (channel + 1) * 1e6
    # from 10 us before the hop to 100 us after it
    shown = [row for row in rows if hop_us - 10 <= row[0] <= hop_us + 100]
    times = [row[0] - hop_us for row in shown]
    offsets = [(row[1] - target) / 1e3 for row in shown]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(times, offsets, linewidth=1)
    axis.axhline(10, color="grey", linewidth=0.8)
    axis.axhline(-10, color="grey", linewidth=0.8)
    axis.set_ylim(-1200, 600)
    axis.set_xlabel(f"time after the hop from {channel} to {channel + 1} MHz (us)")
    axis.set_ylabel("VCO frequency - new channel (kHz)")
    axis.set_title("model loop, typical, 25 MHz VCO over 0.3 to 0.4 V, +-10 kHz band", fontsize=9)
    save(figure, Path(doc) / "datasheet_hop.png")


def main(out, doc):
    for plot in (prescaler, pump_current, loops, noise, charge, hop):
        plot(out, doc)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py OUT DOC")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
