import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from bench.flags import flagged_readings, flagged_samples
from bench.spice import ROOT, run_ngspice, signoff_inputs
from bench.measure import MeasureError, four_state_means, one_point_errors, read_wrdata, slope, two_point_errors, worst
from trim import LSB_V, NOMINAL_CODE, TRIM_DEGC, TrimError, nominal_output, trim_code

TEMPERATURES = (-20, -10, 0, 10, 20, 30, 37, 40, 50, 60, 70, 80, 85)
RANGE_DEGC = (-20, 85)
STATE_NAMES = ("00", "01", "11", "10")
# The first state starts from the operating point rather than from an edge, so a run holds five 5 us
# states and the readings take the last four, which follow every chop edge (CHOP1 falling into 00 too).
# The 50 ns more hold the edge that ends the last sample_valid.
STATES = 5
RUN_SECONDS = STATES * 5e-6 + 50e-9
JOBS_VARIABLE = "BETRIM_JOBS"
SEQUENCER_VVP = "build/rtl/sequencer.vvp"


class SweepError(RuntimeError):
    """A simulation of the sweep did not run through."""


def sequencer_text():
    """The sequencer's d_cosim fragment with the project's root written in, as signoff does for a deck."""
    if not (ROOT / SEQUENCER_VVP).is_file():
        raise SweepError(f"{SEQUENCER_VVP} is missing: make sequencer-vvp builds it")
    return (ROOT / "bench" / "sequencer.spice").read_text().replace("$ROOT", str(ROOT))


def flagged_states(path):
    """The four state outputs of a run, ordered as STATE_NAMES, from the last four of its STATES samples.

    The samples are taken where sample_valid says, the sequencer steps the states in STATE_NAMES order from
    reset, and the last sample must come with avg_valid."""
    time, (positive, negative, sample_valid, avg_valid) = read_wrdata(path, 4)
    samples = flagged_samples(time, positive, negative, sample_valid, avg_valid)
    if len(samples) != STATES:
        raise MeasureError(f"{path} holds {len(samples)} flagged samples, not {STATES} states")
    if not samples[-1][2]:
        raise MeasureError(f"{path}: the last sample comes without avg_valid")
    flagged_readings(samples)
    first = len(samples) - len(STATE_NAMES)
    held = {STATE_NAMES[index % len(STATE_NAMES)]: samples[index][1] for index in range(first, len(samples))}
    return [held[name] for name in STATE_NAMES]


def deck(code, degc, header, netlist):
    return f"""* sweep at code {code}, {degc} C
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code={code}
.include {ROOT}/bench/betrim_tb.spice
{sequencer_text()}
Vsup vdd_src 0 {{vdd}}
Vref vref_src 0 1.2
.control
set num_threads=1
option temp={degc}
tran 50n {RUN_SECONDS * 1e6:g}u
wrdata code{code}_{degc}.dat v(capp) v(capn) v(sample_valid) v(avg_valid)
.endc
.end
"""


def progress(text):
    print(f"sweep: {text}", file=sys.stderr, flush=True)


def pool_size(runs):
    """ngspice processes to run side by side for this many runs."""
    text = os.environ.get(JOBS_VARIABLE, "").strip()
    if text:
        if not text.isdigit() or int(text) < 1:
            raise SweepError(f"{JOBS_VARIABLE} holds {text!r}, not a whole number of processes")
        jobs = int(text)
    elif os.environ.get("SIGNOFF_SEED"):
        # signoff already runs the samples of a mismatch run side by side, one a core, so each
        # sample keeps to one process to avoid loading every core several times over.
        jobs = 1
    else:
        jobs = len(os.sched_getaffinity(0))
    return max(1, min(jobs, runs))


def simulate_one(folder, code, degc, header, netlist):
    run_ngspice(folder, f"sweep_code{code}_{degc}", deck(code, degc, header, netlist), SweepError)
    return flagged_states(folder / f"code{code}_{degc}.dat")


def simulate(folder, code, temperatures):
    """Four state outputs at each temperature, in volts, ordered as STATE_NAMES.

    Each temperature is its own deck and ngspice process, and the processes run side by side.
    """
    folder = Path(folder)
    temperatures = list(dict.fromkeys(temperatures))
    header, netlist = signoff_inputs(SweepError)
    jobs = pool_size(len(temperatures))
    progress(f"code {code} at {' '.join(map(str, temperatures))} C, {jobs} at a time")
    start = time.monotonic()
    outputs, failures = {}, {}
    with ThreadPoolExecutor(jobs) as pool:
        runs = {pool.submit(simulate_one, folder, code, degc, header, netlist): degc for degc in temperatures}
        for count, run in enumerate(as_completed(runs), 1):
            degc = runs[run]
            try:
                outputs[degc] = run.result()
                state = "done"
            except (SweepError, MeasureError) as error:
                failures[degc] = error
                state = "failed"
            progress(f"code {code}, {degc} C {state}, {count} of {len(runs)} after {time.monotonic() - start:.0f} s")
    if failures:
        raise SweepError(f"{len(failures)} of {len(temperatures)} temperatures at code {code} failed: "
                         + "; ".join(f"{degc} C: {failures[degc]}" for degc in temperatures if degc in failures))
    return {degc: outputs[degc] for degc in temperatures}


def trimmed_runs(run, temperatures):
    """Trim once from the four-state reading at 37 C and code 32, then run the temperatures at that code.

    run(code, temperatures) gives the four state outputs at each temperature. A die that keeps code 32
    reuses its 37 C run. Gives the untrimmed states, the code and the states at each temperature."""
    untrimmed = run(NOMINAL_CODE, [TRIM_DEGC])[TRIM_DEGC]
    reading = four_state_means(untrimmed)[0]
    code = trim_code(reading, NOMINAL_CODE)
    progress(f"{reading * 1e3:.2f} mV at {TRIM_DEGC} C and code {NOMINAL_CODE}, trimmed to code {code}")
    outputs = {TRIM_DEGC: untrimmed} if code == NOMINAL_CODE and TRIM_DEGC in temperatures else {}
    rest = [degc for degc in temperatures if degc not in outputs]
    if rest:
        outputs.update(run(code, rest))
    return untrimmed, code, outputs


def report(code, outputs, errors):
    lines = [f"four-state output curves at code {code} (VOUTP - VOUTN on the ADC capacitors, mV)",
             "  degC " + "".join(f"   state {name}" for name in STATE_NAMES) + "    average   error C"]
    for (degc, states), error in zip(outputs.items(), errors):
        mean = four_state_means(states)[0]
        lines.append(f"{degc:6g} " + "".join(f"{volts * 1e3:12.2f}" for volts in states) + f"{mean * 1e3:11.2f}{error:+10.2f}")
    return "\n".join(lines)


def main(argv=()):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperatures = tuple(int(word) for word in argv) or TEMPERATURES
    except ValueError:
        print(f"error: the temperatures {' '.join(argv)} are not whole degrees", file=sys.stderr)
        return 2
    needed = sorted({TRIM_DEGC, *RANGE_DEGC})
    if not set(needed) <= set(temperatures) or len(set(temperatures)) != len(temperatures):
        print(f"error: the temperatures must hold {', '.join(map(str, needed))} C, each once", file=sys.stderr)
        return 2
    try:
        untrimmed, code, outputs = trimmed_runs(lambda code, runs: simulate(folder, code, runs), temperatures)
        reading = four_state_means(untrimmed)[0]
        outputs = {degc: outputs[degc] for degc in temperatures}
        means = [four_state_means(states)[0] for states in outputs.values()]
        errors = one_point_errors(temperatures, means)
        two_point = two_point_errors(temperatures, means, *RANGE_DEGC)
    except (SweepError, MeasureError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    table = report(code, outputs, errors)
    print(table)
    (folder / "sweep_curves.txt").write_text(table + "\n")
    rows = ["degc," + ",".join(f"state_{name}_v" for name in STATE_NAMES) + ",average_v,error_degc"]
    rows += [f"{degc}," + ",".join(f"{volts:.6f}" for volts in states) + f",{mean:.6f},{error:.4f}"
             for (degc, states), mean, error in zip(outputs.items(), means, errors)]
    (folder / "sweep.csv").write_text("\n".join(rows) + "\n")
    print(f"one_state_mv = {untrimmed[STATE_NAMES.index('00')] * 1e3:.4f}")
    print(f"average_mv = {reading * 1e3:.4f}")
    print(f"untrimmed_steps = {(reading - nominal_output(TRIM_DEGC)) / LSB_V:.4f}")
    print(f"trim_code = {code}")
    print(f"err_worst_degc = {worst(errors):.4f}")
    print(f"err_max_degc = {abs(worst(errors)):.4f}")
    print(f"slope_mv_per_degc = {slope(temperatures, means) * 1e3:.4f}")
    print(f"err_two_point_degc = {abs(worst(two_point)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
