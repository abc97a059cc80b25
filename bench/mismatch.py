import os
import sys
from pathlib import Path

from bench.measure import MeasureError, four_state_means, one_point_errors, read_rows, slope, two_point_errors, worst
from bench.spice import OP_TROUBLE, run_ngspice, signoff_inputs
from bench.sweep import RANGE_DEGC, ROOT, STATE_NAMES, trimmed_runs
from trim import LSB_V, TRIM_DEGC, TrimError, nominal_output

TEMPERATURES = (-20, 37, 85)
BITS = 6
# The latches' outputs, in the order in which the deck writes them after the output, CHOP1 and VREG
LATCHES = ("c0", "c1") + tuple(f"t{bit}" for bit in range(BITS))
# A level shifter counts as resolved within this share of VREG of the rail that its input asks for.
RAIL_SHARE = 0.05


class MismatchError(RuntimeError):
    """A run of the mismatch bench did not run through."""


def state_name(chop1, chop0):
    return f"{chop1}{chop0}"


def expected_levels(state, code):
    """The level, 0 or 1, that each latch of LATCHES and its complement must hold in a state (a name of
    STATE_NAMES) at a code."""
    chop1, chop0 = int(state[0]), int(state[1])
    bits = [chop0, chop1] + [(code >> bit) & 1 for bit in range(BITS)]
    return [(bit, 1 - bit) for bit in bits]


def data_name(code, degc):
    return f"states_code{code}_{degc}.dat".replace("-", "m")


def deck(code, temperatures, header, netlist):
    """The whole circuit at one code, each temperature as operating points in the four chop states.

    Each point of a dc sweep starts from the solution of the one before. Where a CHOP bit falls or CHOP1
    changes, that start did not converge and ngspice began afresh, so CHOP0 is the inner sweep and each of
    its rises (00 to 01, 10 to 11) is a cheap step. The netlist is that of the sweep bench, so a seed draws
    the same die."""
    probes = " ".join(f"v(xdut.xsensor.{name}) v(xdut.xsensor.{name}b)" for name in LATCHES)
    runs = []
    for degc in temperatures:
        runs += [f"option temp={degc}",
                 "dc vbit0 0 1 1 vbit1 0 1 1",
                 "let output = v(voutp) - v(voutn)",
                 f"wrdata {data_name(code, degc)} output v(bit1) v(xdut.vreg) {probes}",
                 "destroy all"]
    body = "\n".join(runs)
    return f"""* Betrim mismatch at code {code}, four chop states at {' '.join(map(str, temperatures))} C
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code={code}
.include {ROOT}/bench/betrim_tb.spice
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Bchop0 chop0_src 0 V = {{dvdd}} * v(bit0)
Bchop1 chop1_src 0 V = {{dvdd}} * v(bit1)
Vsup vdd_src 0 {{vdd}}
Vref vref_src 0 1.2
* A fresh start without the plain Newton attempt, and with gmin stepped a hundredfold, takes about
* 2,000 iterations instead of 2,470.
.option noopiter gminfactor=100
.control
set num_threads=1
set wr_singlescale
{body}
.endc
.end
"""


def latch_share(path, latches, regulated, state, code, place):
    """The largest distance of a latch of LATCHES or its complement from its rail, as a share of VREG, with
    latches as the deck writes them. Fails on a latch that did not resolve, naming the point by place."""
    furthest = 0.0
    for name, (true, complement), levels in zip(LATCHES, zip(latches[::2], latches[1::2]),
                                                expected_levels(state, code)):
        for suffix, value, level in (("", true, levels[0]), ("b", complement, levels[1])):
            share = abs(value - level * regulated) / regulated
            if share > RAIL_SHARE:
                raise MeasureError(f"{path}: {name}{suffix} sits at {value:.3f} V in {place}, not at its rail, "
                                   f"so its latch did not resolve")
            furthest = max(furthest, share)
    return furthest


def read_states(path, code):
    """The four state outputs of one temperature, ordered as STATE_NAMES, and the largest distance of a latch
    from its rail as a share of VREG. Fails on a latch that did not resolve."""
    columns = 4 + 2 * len(LATCHES)
    path, rows = read_rows(path, columns, columns, "rows of CHOP0, the output, CHOP1, VREG and the latches")
    found, furthest = {}, 0.0
    for number, words in rows:
        chop0, output, chop1, regulated, latches = words[0], words[1], words[2], words[3], words[4:]
        if chop0 not in (0, 1) or chop1 not in (0, 1):
            raise MeasureError(f"{path}:{number} holds CHOP bits {chop1:g} and {chop0:g}, not 0 or 1")
        state = state_name(int(chop1), int(chop0))
        if state in found:
            raise MeasureError(f"{path}:{number} repeats state {state}")
        if not 2.0 < regulated < 3.0:
            raise MeasureError(f"{path}: VREG is {regulated:.3f} V in state {state}")
        furthest = max(furthest, latch_share(path, latches, regulated, state, code, f"state {state} at code {code}"))
        found[state] = output
    if set(found) != set(STATE_NAMES):
        raise MeasureError(f"{path} holds the states {' '.join(sorted(found)) or 'none'}, not all four")
    return [found[name] for name in STATE_NAMES], furthest


def progress(text):
    print(f"mismatch: {text}", file=sys.stderr, flush=True)


def simulate(folder, code, temperatures):
    """Four state outputs at each temperature, in volts, from one ngspice process."""
    folder = Path(folder)
    header, netlist = signoff_inputs(MismatchError)
    run_ngspice(folder, f"mismatch_code{code}", deck(code, temperatures, header, netlist), MismatchError, OP_TROUBLE)
    found, furthest = {}, 0.0
    for degc in temperatures:
        found[degc], share = read_states(folder / data_name(code, degc), code)
        furthest = max(furthest, share)
    progress(f"code {code} at {' '.join(map(str, temperatures))} C, every latch within {furthest * 100:.2f} % "
             f"of VREG of its rail")
    return found


def figures(untrimmed, code, outputs):
    """The bench's figures from the untrimmed states at 37 C and code 32, the code and the trimmed states at
    each temperature of TEMPERATURES."""
    reading = four_state_means(untrimmed)[0]
    means = [four_state_means(outputs[degc])[0] for degc in TEMPERATURES]
    errors = one_point_errors(TEMPERATURES, means)
    two_point = two_point_errors(TEMPERATURES, means, *RANGE_DEGC)
    return {"one_state_mv": untrimmed[STATE_NAMES.index("00")] * 1e3,
            "average_mv": reading * 1e3,
            "untrimmed_steps": (reading - nominal_output(TRIM_DEGC)) / LSB_V,
            "trim_code": code,
            "err_worst_degc": worst(errors),
            "err_max_degc": abs(worst(errors)),
            "slope_mv_per_degc": slope(TEMPERATURES, means) * 1e3,
            "err_two_point_degc": abs(worst(two_point))}, errors


def table(code, outputs, errors):
    lines = [f"operating points at code {code}, VOUTP - VOUTN in mV",
             "  degC" + "".join(f"   state {name}" for name in STATE_NAMES) + "    average   error C"]
    for degc, error in zip(TEMPERATURES, errors):
        states = outputs[degc]
        lines.append(f"{degc:6g}" + "".join(f"{volts * 1e3:12.2f}" for volts in states)
                     + f"{four_state_means(states)[0] * 1e3:11.2f}{error:+10.2f}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        untrimmed, code, outputs = trimmed_runs(lambda code, runs: simulate(folder, code, runs), TEMPERATURES)
        found, errors = figures(untrimmed, code, outputs)
    except (MismatchError, MeasureError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(code, outputs, errors))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
