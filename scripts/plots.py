import argparse
import csv
from pathlib import Path

import matplotlib.pyplot as plt

from bench.measure import read_rows, read_wrdata
from bench.post import startup_readings, trim_outputs

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")
STATE_NAMES = ("00", "01", "11", "10")


def sweep_rows(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def finish(figure, axes, xlabel, ylabel, title, name, grid="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3, which=grid)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=10)
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=90)
    plt.close(figure)


def curves(die, label):
    rows = sweep_rows(die / "sweep.csv")
    degc = [float(row["degc"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for name in STATE_NAMES:
        top.plot(degc, [float(row[f"state_{name}_v"]) * 1e3 for row in rows], marker=".", linewidth=0.8,
                 label=f"state {name}")
    top.plot(degc, [float(row["average_v"]) * 1e3 for row in rows], color="black", linewidth=1.6,
             label="four-state average")
    top.set_ylabel("VOUTP - VOUTN (mV)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(degc, [float(row["error_degc"]) for row in rows], marker=".", color="black")
    for limit in (2.0, -2.0):
        bottom.axhline(limit, color="red", linewidth=0.8)
    bottom.set_ylabel("error (C)")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Four states of {label} after its 37 C trim, tt (core extracted)", fontsize=10)
    save(figure, "four_state_curves.png")


def errors(spec):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        rows = sweep_rows(spec / "sweep" / corner / "sweep.csv")
        axes.plot([float(row["degc"]) for row in rows], [float(row["error_degc"]) for row in rows], marker=".",
                  label=corner)
    for limit in (2.0, -2.0):
        axes.axhline(limit, color="red", linewidth=0.8)
    finish(figure, axes, "temperature (C)", "error after the 37 C trim (C)",
           "Error of the four-state reading at three corners (core extracted)", "error_corners.png")


def startup(spec):
    run = spec / "startup" / "tt_temp_85"
    time, (positive, negative, sample_valid, avg_valid) = read_wrdata(run / "startup.dat", 4)
    _, (supply, regulated) = read_wrdata(run / "startup_rails.dat", 2)
    micro = [t * 1e6 for t in time]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(micro, supply, label="VDD", linewidth=0.8)
    axes.plot(micro, regulated, label="VREG", linewidth=0.8)
    axes.plot(micro, [p - n for p, n in zip(positive, negative)], label="VOUTP - VOUTN on the ADC", linewidth=0.8)
    times, readings = startup_readings(time, positive, negative, sample_valid, avg_valid)
    axes.plot([t * 1e6 for t in times], readings, "ko", markersize=3, label="reading at avg_valid")
    finish(figure, axes, "time (us)", "V", "Start-up from a 10 us supply ramp, tt, 85 C (core extracted)",
           "startup.png")


def trim(spec):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        outputs = trim_outputs((spec / "trim" / corner / "trim_bleed.log").read_text())
        codes = sorted(outputs)
        axes.plot(codes, [outputs[code] * 1e3 for code in codes], marker=".", markersize=3, linewidth=0.8,
                  label=corner)
    finish(figure, axes, "TRIM code", "VOUTP - VOUTN (mV)",
           "Trim transfer of the bleed with its output stage, CHOP 00, each corner's temperature", "trim_transfer.png")


def rejection(spec):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        _, rows = read_rows(spec / "psr" / f"{corner}_temp_37" / "psr.dat", 2, 2, "frequency and value pairs")
        axes.semilogx([words[0] for _, words in rows], [-words[1] for _, words in rows], label=corner)
    axes.axhline(30, color="red", linewidth=0.8)
    axes.axvline(1e5, color="grey", linewidth=0.6)
    finish(figure, axes, "frequency (Hz)", "rejection, VDD to the output (dB)",
           "Supply rejection, CHOP 00, 37 C (core extracted)", "supply_rejection.png", grid="both")


def off_current(record):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        rows = sweep_rows(record / corner / "spec" / "off_current" / corner / "off_current.csv")
        axes.semilogy([float(row["degc"]) for row in rows], [float(row["off_na"]) for row in rows], marker=".",
                      label=corner)
    axes.axhline(100, color="red", linewidth=0.8, label="limit at 85 C")
    axes.axhline(10, color="grey", linewidth=0.8, linestyle="--", label="aim")
    finish(figure, axes, "temperature (C)", "VDD current (nA)", "Off current, EN low and DVDD up (core extracted)",
           "off_current.png", grid="both")


def main():
    parser = argparse.ArgumentParser(description="The datasheet's curves from a signoff run and the records.")
    parser.add_argument("spec", type=Path, nargs="?", help="spec folder of signoff run signoff/betrim.toml")
    parser.add_argument("die", type=Path, nargs="?", help="run folder of one die of the die record")
    parser.add_argument("--label", default="one seeded die")
    parser.add_argument("--off-current", type=Path, help="folder of the off-current record (make off-current)")
    arguments = parser.parse_args()
    if arguments.die is None and (arguments.spec is not None or arguments.off_current is None):
        parser.error("give the spec folder and the die, or --off-current")
    PLOTS.mkdir(parents=True, exist_ok=True)
    if arguments.off_current is not None:
        off_current(arguments.off_current)
    if arguments.spec is None:
        return
    curves(arguments.die, arguments.label)
    errors(arguments.spec)
    startup(arguments.spec)
    trim(arguments.spec)
    rejection(arguments.spec)


if __name__ == "__main__":
    main()
