import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy

from bench.measure import MeasureError, one_point_errors, read_rows, slope, worst
from bench.spice import ModelError, compile_model, run_ngspice
from model.fit import SPICE_TROUBLE
from trim import NOMINAL_CODE, TRIM_DEGC, TrimError, trim_code

SEED = 1
SUPPLIES = [round(2.7 + 0.05 * step, 2) for step in range(19)]


class RecordError(RuntimeError):
    """A record that cannot be made from what it was given."""


# FITTED RUNS

def fit_folder(run):
    """The model_fit folder of one signoff run, and its corner."""
    found = sorted(Path(run).glob("spec/model_fit/*/betrim_model.spice"))
    if len(found) != 1:
        raise RecordError(f"{run} holds {len(found)} model_fit results, not one: run the model_fit bench into it")
    return found[0].parent, found[0].parent.name


def fitted_params(folder):
    card = (Path(folder) / "betrim_model.spice").read_text().splitlines()[0]
    if not card.startswith(".model betrim_fit betrim "):
        raise RecordError(f"{folder}/betrim_model.spice does not begin with the fitted model card")
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", card)}


def bench_figure(folder, name):
    match = re.search(rf"^{name} = (\S+)$", (Path(folder) / "command.log").read_text(), re.M)
    if not match:
        raise RecordError(f"{folder}/command.log prints no {name}")
    return float(match.group(1))


# MODEL ALONE

def dies_deck(osdi, dies, control):
    """Many models side by side, each with its own card and code, all on one supply."""
    lines = ["* Betrim models side by side", "Vdd vdd 0 3.0", "Vref vref 0 1.2", "Vdvdd dvdd 0 1.2"]
    for index, (params, code) in enumerate(dies):
        words = " ".join(f"{key}={value:.9g}" for key, value in params.items())
        trims = " ".join("dvdd" if (code >> bit) & 1 else "0" for bit in range(6))
        lines += [f".model die{index} betrim {words}", f"Ndie{index} vdd 0 dvdd vref dvdd 0 0 {trims} p{index} n{index} die{index}"]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", control, ".endc", ".end", ""]
    return "\n".join(lines)


def run_dies(folder, osdi, dies, control, name):
    """Rows of the wrdata file that control writes as name.dat, with the difference of each die."""
    folder = Path(folder)
    run_ngspice(folder, name, dies_deck(osdi, dies, control), ModelError, SPICE_TROUBLE)
    _, rows = read_rows(folder / f"{name}.dat", 4 * len(dies), 2, "scale and value pairs")
    return [(words[0], [words[4 * index + 1] - words[4 * index + 3] for index in range(len(dies))]) for _, words in rows]


def vectors(count):
    return " ".join(f"v(p{index}) v(n{index})" for index in range(count))


def trimmed(folder, osdi, dies, name, first=-20, last=85):
    """Each die trimmed on its own model reading at 37 C and code 32, then swept in 1 C steps at its code."""
    control = f"option temp={TRIM_DEGC}\nop\nwrdata {name}_trim.dat {vectors(len(dies))}"
    readings = run_dies(folder, osdi, [(params, NOMINAL_CODE) for params in dies], control, f"{name}_trim")[0][1]
    codes = []
    for reading in readings:
        try:
            codes.append(trim_code(reading, NOMINAL_CODE))
        except TrimError:
            codes.append(None)
    kept = [(params, code) for params, code in zip(dies, codes) if code is not None]
    control = f"dc temp {first} {last} 1\nwrdata {name}_sweep.dat {vectors(len(kept))}"
    rows = run_dies(folder, osdi, kept, control, f"{name}_sweep") if kept else []
    temperatures = [round(scale, 6) for scale, _ in rows]
    if kept and len(temperatures) != last - first + 1:
        raise RecordError(f"{name}_sweep.dat holds {len(temperatures)} temperatures, not {last - first + 1}")
    curves = [[outputs[index] for _, outputs in rows] for index in range(len(kept))]
    return readings, codes, temperatures, curves


# RECORDS

def transfer_record(runs):
    """The model's trimmed transfer in 1 C steps at each corner, from the model_fit runs."""
    columns = {}
    for run in runs:
        folder, corner = fit_folder(run)
        lines = (folder / "model_transfer.csv").read_text().splitlines()
        if not lines or lines[0] != "degc,output_v,error_degc":
            raise RecordError(f"{folder}/model_transfer.csv has no header of its own")
        try:
            columns[corner] = {float(degc): (float(volts), float(error)) for degc, volts, error in
                               (line.split(",") for line in lines[1:])}
        except ValueError:
            raise RecordError(f"{folder}/model_transfer.csv holds a row that is not three numbers") from None
        columns[corner] = (bench_figure(folder, "code"), columns[corner])
    corners = list(columns)
    temperatures = sorted(set.intersection(*(set(curve) for _, curve in columns.values())))
    out = ["Model transfer after the 37 C trim, 1 C steps, VOUTP - VOUTN in mV and error in C",
           "  degC" + "".join(f"  {corner:>10s} mV  error C" for corner in corners)]
    for degc in temperatures:
        out.append(f"{degc:6g}" + "".join(f"  {columns[c][1][degc][0] * 1e3:13.2f} {columns[c][1][degc][1]:+8.3f}" for c in corners))
    for corner in corners:
        code, curve = columns[corner]
        outputs = [curve[degc][0] for degc in temperatures]
        errors = [curve[degc][1] for degc in temperatures]
        out.append(f"{corner}: code {code:g}, slope {slope(temperatures, outputs) * 1e3:.4f} mV/C, "
                   f"worst error {worst(errors):+.3f} C")
    return "\n".join(out)


def read_mismatch(folder):
    """Untrimmed reading at 37 C and code 32, and trimmed slope, of each seed of a mismatch run."""
    seeds = []
    for log in sorted(Path(folder).glob("*/command.log")):
        text = log.read_text()
        reading = re.search(r"^average_mv = (\S+)$", text, re.M)
        gradient = re.search(r"^slope_mv_per_degc = (\S+)$", text, re.M)
        if not reading or not gradient:
            raise RecordError(f"{log} prints no average_mv or slope_mv_per_degc")
        seeds.append((float(reading.group(1)) * 1e-3, float(gradient.group(1)) * 1e-3))
    if len(seeds) < 10:
        raise RecordError(f"{folder} holds {len(seeds)} seeds, fewer than the 10 a spread needs")
    return seeds


def draw_dies(nominal, seeds, count, seed=SEED):
    """Model parameters of count dies drawn from the seeds' joint spread of untrimmed offset and slope.

    A die's slope is set by scaling nf, its offset at 37 C by scaling the bleed gain, both about the
    nominal model's own figures, so the fitted bow and corner stay in every die."""
    spread = numpy.cov(numpy.array(seeds).T)
    means = numpy.mean(numpy.array(seeds), axis=0)
    generator = numpy.random.default_rng(seed)
    draws = generator.multivariate_normal(means - means, spread, count)
    slope_nominal = means[1]
    dies = []
    for offset, gradient in draws:
        scale = 1 + gradient / slope_nominal
        params = dict(nominal, nf=nominal["nf"] * scale)
        dies.append((params, offset))
    return dies, means, spread


def dies_record(mismatch, run, count, work):
    folder, corner = fit_folder(run)
    nominal = fitted_params(folder)
    seeds = read_mismatch(mismatch)
    osdi = compile_model(work)
    drawn, means, spread = draw_dies(nominal, seeds, count)

    # The output is linear in the bleed gain, so two readings at 37 C give each die the gain of its offset.
    scaled = [nominal] + [params for params, _ in drawn]
    control = f"option temp={TRIM_DEGC}\nop\nwrdata probe.dat {vectors(len(scaled))}"
    before = run_dies(work, osdi, [(params, NOMINAL_CODE) for params in scaled], control, "probe")[0][1]
    bent = [dict(params, bleed_gain=params["bleed_gain"] * 1.001) for params in scaled]
    control = f"option temp={TRIM_DEGC}\nop\nwrdata bent.dat {vectors(len(bent))}"
    after = run_dies(work, osdi, [(params, NOMINAL_CODE) for params in bent], control, "bent")[0][1]
    dies = []
    for (params, offset), low, high in zip(drawn, before[1:], after[1:]):
        share = (before[0] + offset - low) / ((high - low) / 0.001)
        dies.append(dict(params, bleed_gain=params["bleed_gain"] * (1 + share)))

    readings, codes, temperatures, curves = trimmed(work, osdi, dies, "dies")
    errors = [abs(worst(one_point_errors(temperatures, curve))) for curve in curves]
    slopes = [slope(temperatures, curve) * 1e3 for curve in curves]
    trimmable = [code for code in codes if code is not None]
    out = [f"Trim of {count} model dies at {corner}, drawn from the spread of {len(seeds)} mismatch seeds (seed {SEED})",
           f"seeds: untrimmed reading at 37 C {means[0] * 1e3:.2f} mV, sigma {spread[0][0] ** 0.5 * 1e3:.2f} mV; "
           f"slope {means[1] * 1e3:.4f} mV/C, sigma {spread[1][1] ** 0.5 * 1e3:.4f} mV/C; "
           f"correlation {spread[0][1] / (spread[0][0] * spread[1][1]) ** 0.5:+.2f}",
           "",
           "| figure | value |", "|---|---|",
           f"| dies drawn | {count} |",
           f"| untrimmed reading at 37 C, mean and sigma | {statistics.mean(readings) * 1e3:.2f} mV, "
           f"{statistics.stdev(readings) * 1e3:.2f} mV |",
           f"| outside the trim range | {count - len(trimmable)} |",
           f"| codes used | {min(trimmable)} to {max(trimmable)} |",
           f"| error after trim, worst die | {max(errors):.3f} C |",
           f"| error after trim, 99th percentile | {numpy.percentile(errors, 99):.3f} C |",
           f"| error after trim, median | {statistics.median(errors):.3f} C |",
           f"| dies over 2.0 C | {sum(error > 2.0 for error in errors)} |",
           f"| slope, lowest to highest | {min(slopes):.4f} to {max(slopes):.4f} mV/C |",
           f"| dies outside 7.8 to 8.2 mV/C | {sum(not 7.8 <= value <= 8.2 for value in slopes)} |"]
    return "\n".join(out)


def supply_record(runs, work):
    """Output of the trimmed model at 37 C over the supply, at each corner."""
    osdi = compile_model(work)
    out = ["Model output at 37 C over the supply, at each corner's trimmed code, VOUTP - VOUTN in mV",
           "   VDD" + "".join(f"  {fit_folder(run)[1]:>10s}" for run in runs)]
    table = {}
    for run in runs:
        folder, corner = fit_folder(run)
        code = int(bench_figure(folder, "code"))
        control = f"option temp={TRIM_DEGC}\ndc vdd 2.7 3.6 0.05\nwrdata supply_{corner}.dat {vectors(1)}"
        rows = run_dies(work, osdi, [(fitted_params(folder), code)], control, f"supply_{corner}")
        if len(rows) != len(SUPPLIES):
            raise RecordError(f"supply_{corner}.dat holds {len(rows)} supplies, not {len(SUPPLIES)}")
        table[corner] = [outputs[0] for _, outputs in rows]
    for index, vdd in enumerate(SUPPLIES):
        out.append(f"{vdd:6.2f}" + "".join(f"  {values[index] * 1e3:10.3f}" for values in table.values()))
    out.append("change over 2.7 to 3.6 V: " + ", ".join(f"{corner} {(max(values) - min(values)) * 1e3:.3f} mV"
                                                        for corner, values in table.items()))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    commands = parser.add_subparsers(dest="record", required=True)
    transfer = commands.add_parser("transfer")
    transfer.add_argument("runs", nargs="+")
    dies = commands.add_parser("dies")
    dies.add_argument("mismatch")
    dies.add_argument("run")
    dies.add_argument("--count", type=int, default=300)
    dies.add_argument("--work", default="build/model/dies")
    supply = commands.add_parser("supply")
    supply.add_argument("runs", nargs="+")
    supply.add_argument("--work", default="build/model/supply")
    args = parser.parse_args(argv)
    try:
        if args.record == "transfer":
            text = transfer_record(args.runs)
        elif args.record == "dies":
            Path(args.work).mkdir(parents=True, exist_ok=True)
            text = dies_record(args.mismatch, args.run, args.count, args.work)
        else:
            Path(args.work).mkdir(parents=True, exist_ok=True)
            text = supply_record(args.runs, args.work)
    except (RecordError, ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
