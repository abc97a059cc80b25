import csv
import sys
from pathlib import Path

import matplotlib.pyplot as plt

from bench.measure import read_wrdata
from bench.post import startup_readings

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"


def curves(folder):
    with open(folder / "sweep" / "tt" / "sweep.csv") as stream:
        rows = list(csv.DictReader(stream))
    degc = [float(row["degc"]) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for name in ("00", "01", "11", "10"):
        top.plot(degc, [float(row[f"state_{name}_v"]) * 1e3 for row in rows], marker=".", linewidth=0.8, label=f"state {name}")
    top.plot(degc, [float(row["average_v"]) * 1e3 for row in rows], color="black", linewidth=1.6, label="four-state average")
    top.set_ylabel("VOUTP - VOUTN (mV)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(degc, [float(row["error_degc"]) for row in rows], marker=".", color="black")
    bottom.axhline(2.0, color="red", linewidth=0.8)
    bottom.axhline(-2.0, color="red", linewidth=0.8)
    bottom.set_ylabel("error (C)")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(alpha=0.3)
    top.set_title("Four-state output at tt after the 37 C trim (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOTS / "four_state_curves.png", dpi=90)


def startup(folder):
    run = folder / "startup" / "tt_temp_85"
    time, (positive, negative) = read_wrdata(run / "startup.dat", 2)
    _, (supply, regulated) = read_wrdata(run / "startup_rails.dat", 2)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot([t * 1e6 for t in time], supply, label="VDD", linewidth=0.8)
    axes.plot([t * 1e6 for t in time], regulated, label="VREG", linewidth=0.8)
    axes.plot([t * 1e6 for t in time], [p - n for p, n in zip(positive, negative)], label="VOUTP - VOUTN on the ADC", linewidth=0.8)
    times, readings = startup_readings(time, positive, negative)
    axes.plot([t * 1e6 for t in times], readings, "ko", markersize=3, label="four-state reading")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Start-up from a 10 us supply ramp, tt, 85 C (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOTS / "startup.png", dpi=90)


if __name__ == "__main__":
    PLOTS.mkdir(parents=True, exist_ok=True)
    # One folder that holds both runs, or the sweep's folder and then the startup's.
    folders = [Path(name) for name in sys.argv[1:]]
    if len(folders) not in (1, 2):
        sys.exit("usage: plots.py SPEC_FOLDER | SWEEP_SPEC_FOLDER STARTUP_SPEC_FOLDER")
    curves(folders[0])
    startup(folders[-1])
