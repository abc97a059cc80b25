import os
import re
import subprocess
import sys
from pathlib import Path

from bench.measure import SAMPLE_BEFORE_EDGE, STATE_SECONDS, MeasureError, read_wrdata, sample
from bench.spice import ROOT, SPICE_TROUBLE, ModelError, compile_model


# MACRO MODEL
# The Verilog-A model with its nominal parameters, placed twice: on the ADC load as the device under
# test, and unloaded as the reference.
MODEL_INSTANCE = ("N{name} vdd 0 dvdd vref dvdd chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 {voutp} {voutn} "
                  "betrim_nominal")

RTL = ROOT / "rtl/sequencer.sv"
FRAGMENT = ROOT / "bench/sequencer.spice"
TESTBENCHES = {"reset": ROOT / "bench/sequencer_reset_tb.sv", "timing": ROOT / "bench/sequencer_tb.sv"}
TRACES = ("chop0", "chop1", "sample_valid", "avg_valid", "capp", "capn", "refp", "refn")
NODES = ("chop0_src", "chop1_src", "sample_valid", "avg_valid", "capp", "capn", "refp", "refn")

CLOCK_SECONDS = 1e-6
RUN_SECONDS = 62e-6
EDGE_TOLERANCE = 5e-9
FLAG_THRESHOLD = 0.5
# 0.1 C of the 8 mV/C output. With a 0.7 us time constant the emptied capacitors keep 8e-4 of
# their 1.0 and 0.52 V steps after 4.97 us, which leaves 0.4 mV on the difference.
READING_TOLERANCE = 0.8e-3
GRAY_NEXT = {0b00: 0b01, 0b01: 0b11, 0b11: 0b10, 0b10: 0b00}


class SeqError(RuntimeError):
    """A tool of the bench did not run through."""


def edges(time, values, threshold):
    """Crossings of threshold, as (time, rising), by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] > threshold, values[index] > threshold
        if before != after:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), after))
    return found


def pulses(time, values, threshold):
    """High pulses as (start, end). A trace that starts high, or ends high, is an error."""
    if values[0] > threshold:
        raise MeasureError("a flag is high at the start of the run")
    crossings = edges(time, values, threshold)
    if len(crossings) % 2:
        raise MeasureError("a flag is still high at the end of the run")
    return [(crossings[index][0], crossings[index + 1][0]) for index in range(0, len(crossings), 2)]


def chop_events(time, chop0, chop1, threshold):
    """Times of the chop edges and the code after each. Edges of both bits within the tolerance make one event."""
    merged = sorted([(at, 0) for at, _ in edges(time, chop0, threshold)] +
                    [(at, 1) for at, _ in edges(time, chop1, threshold)])
    code = (chop0[0] > threshold) | (chop1[0] > threshold) << 1
    events = []
    for at, bit in merged:
        if events and at - events[-1][0] <= EDGE_TOLERANCE:
            events[-1] = (events[-1][0], events[-1][1] ^ 1 << bit)
        else:
            events.append((at, code ^ 1 << bit))
        code = events[-1][1]
    start = (chop0[0] > threshold) | (chop1[0] > threshold) << 1
    return start, events


def check(time, traces, dvdd, run_seconds=RUN_SECONDS):
    """Sequence failures and the readings flagged by avg_valid, each against the reference's mean."""
    failures, readings = [], []
    start, events = chop_events(time, traces["chop0"], traces["chop1"], dvdd / 2)

    # CHOP ORDER AND STATE LENGTH
    if start != 0b00:
        failures.append(f"chop starts at {start:02b}, not 00")
    expected = int((run_seconds - EDGE_TOLERANCE) / STATE_SECONDS)
    code = start
    for index, (at, new) in enumerate(events, 1):
        if abs(at - index * STATE_SECONDS) > EDGE_TOLERANCE:
            failures.append(f"chop edge {index} at {at * 1e6:.4f} us, not {index * STATE_SECONDS * 1e6:g} us")
        if new != GRAY_NEXT[code]:
            failures.append(f"chop steps from {code:02b} to {new:02b} at {at * 1e6:.4f} us")
        code = new
    if len(events) != expected:
        failures.append(f"{len(events)} chop edges in the run, not {expected}")

    # SAMPLE FLAGS
    samples = pulses(time, traces["sample_valid"], FLAG_THRESHOLD)
    averages = pulses(time, traces["avg_valid"], FLAG_THRESHOLD)
    edge_times = [at for at, _ in events]
    for begin, end in samples:
        if not any(abs(end - at) <= EDGE_TOLERANCE for at in edge_times) or \
                abs(end - begin - CLOCK_SECONDS) > EDGE_TOLERANCE:
            failures.append(f"sample_valid from {begin * 1e6:.4f} to {end * 1e6:.4f} us is not the last cycle of a state")
    for at in edge_times:
        if not any(abs(end - at) <= EDGE_TOLERANCE for _, end in samples):
            failures.append(f"no sample_valid before the chop edge at {at * 1e6:.4f} us")

    # AVERAGES
    def same(first, second):
        return abs(first[0] - second[0]) <= EDGE_TOLERANCE and abs(first[1] - second[1]) <= EDGE_TOLERANCE

    for pulse in averages:
        if not any(same(pulse, flag) for flag in samples):
            failures.append(f"avg_valid at {pulse[0] * 1e6:.4f} us without sample_valid")
    for number, flag in enumerate(samples, 1):
        flagged = any(same(pulse, flag) for pulse in averages)
        if flagged and number < 4:
            failures.append(f"avg_valid with sample {number}, before four samples")
        elif not flagged and number >= 4:
            failures.append(f"no avg_valid with sample {number}")
        if flagged and number >= 4:
            instants = [end - SAMPLE_BEFORE_EDGE for _, end in samples[number - 4:number]]
            reading = sum(sample(time, traces["capp"], at) - sample(time, traces["capn"], at) for at in instants) / 4
            reference = sum(sample(time, traces["refp"], at) - sample(time, traces["refn"], at) for at in instants) / 4
            readings.append((flag[1], reading, reference))
            if abs(reading - reference) > READING_TOLERANCE:
                failures.append(f"reading at {flag[1] * 1e6:.4f} us is {reading * 1e3:.3f} mV, "
                                f"the model's mean {reference * 1e3:.3f} mV")
    return failures, readings


def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode:
        raise SeqError(f"{command[0]} failed (exit {done.returncode}), see {folder / log}")
    return text


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise SeqError(f"{log} holds {len(found)} lines '{name} = N'")
    return int(found[0])


def icarus(folder):
    """unknown_outputs of the reset test and failures of the timing self-check."""
    results = {}
    for name, testbench in TESTBENCHES.items():
        run(["iverilog", "-g2012", "-o", f"{name}_tb.vvp", str(RTL), str(testbench)], folder, f"{name}_tb.build.log")
        text = run(["vvp", "-n", f"{name}_tb.vvp"], folder, f"{name}_tb.log")
        results[name] = figure(text, "unknown_outputs" if name == "reset" else "failures", f"{name}_tb.log")
    return results


def deck(folder, header, dvdd, vdd, osdi):
    fragment = FRAGMENT.read_text()
    if fragment.count("$ROOT/build/rtl/sequencer.vvp") != 1:
        raise SeqError(f"{FRAGMENT} does not name $ROOT/build/rtl/sequencer.vvp once")
    (folder / "sequencer.spice").write_text(fragment.replace("$ROOT/build/rtl/sequencer.vvp", str(folder / "sequencer.vvp")))
    return f"""* Betrim sequencer around the macro model
.include {header}
.include sequencer.spice
.model betrim_nominal betrim

* SUPPLIES AND PINS
Vsup vdd 0 {vdd}
Vref vref 0 1.2
Vdvdd dvdd 0 {dvdd}
Rchop0 chop0_src chop0 1k
Rchop1 chop1_src chop1 1k
Vtrim5 trim5 0 {dvdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* MODEL ON THE ADC AND UNLOADED
{MODEL_INSTANCE.format(name="dut", voutp="voutp", voutn="voutn")}
{MODEL_INSTANCE.format(name="ref", voutp="refp", voutn="refn")}

* ADC SAMPLING CAPACITORS
* As in the whole-circuit testbench: emptied at each 5 us edge, connected 20 ns later.
Vconn conn_src 0 PULSE(0 3.3 20n 1n 1n 4.968u 5u)
Rconn conn_src conn 1k
Vempty empty_src 0 PULSE(0 3.3 2n 1n 1n 14n 5u)
Rempty empty_src empty 1k
Xadcp voutp capp conn empty adc_input
Xadcn voutn capn conn empty adc_input

.subckt adc_input IN CAP CONN EMPTY
XMS IN CONN CAP 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XME CAP EMPTY 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Csample CAP 0 2p
.ends adc_input

.control
pre_osdi {osdi}
save {" ".join(f"v({node})" for node in NODES)}
tran 5n {RUN_SECONDS * 1e6:g}u
wrdata seq.dat {" ".join(f"v({node})" for node in NODES)}
.endc
.end
"""


def spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cosim(folder, dvdd, vdd):
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise SeqError("SIGNOFF_HEADER names no file: run the bench through signoff sim")
    osdi = compile_model(folder)
    run(["iverilog", "-g2012", "-o", "sequencer.vvp", str(RTL)], folder, "sequencer.build.log")
    (folder / "seq.sp").write_text(deck(folder, header, dvdd, vdd, osdi))
    spiceinit(folder)
    text = run(["ngspice", "-b", "seq.sp"], folder, "seq.log")
    trouble = [match.group(0) for match in SPICE_TROUBLE.finditer(text)]
    if trouble:
        raise SeqError(f"ngspice reported {trouble[:2]}, see {folder / 'seq.log'}")
    time, values = read_wrdata(folder / "seq.dat", len(TRACES))
    return check(time, dict(zip(TRACES, values)), dvdd)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    dvdd = float(os.environ.get("SIGNOFF_DVDD", "1.2"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.0"))
    try:
        rtl = icarus(folder)
        failures, readings = cosim(folder, dvdd, vdd)
    except (SeqError, ModelError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for message in failures[:20]:
        print(f"cosim failure: {message}")
    for at, reading, reference in readings:
        print(f"reading at {at * 1e6:7.3f} us: {reading * 1e3:9.3f} mV, model {reference * 1e3:9.3f} mV")
    worst = max((abs(reading - reference) for _, reading, reference in readings), default=float("nan"))
    print(f"unknown_outputs = {rtl['reset']}")
    print(f"rtl_failures = {rtl['timing']}")
    print(f"cosim_failures = {len(failures)}")
    print(f"readings = {len(readings)}")
    if readings:
        print(f"reading_error_mv = {worst * 1e3:.4f}")
    print(f"failures = {rtl['timing'] + len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
