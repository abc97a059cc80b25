import os
import re
import subprocess
import sys
from pathlib import Path

from bench.measure import (MeasureError, four_state_means, one_point_errors, read_wrdata, slope, state_outputs,
                           two_point_errors, worst)
from trim import LSB_V, NOMINAL_CODE, TRIM_DEGC, TrimError, nominal_output, trim_code

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES = (-20, -10, 0, 10, 20, 30, 37, 40, 50, 60, 70, 80, 85)
STATE_NAMES = ("00", "01", "11", "10")
RUN_SECONDS = 20e-6
SPICE_TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                           r"Unable to open|no such command|is not a valid", re.M)


class SweepError(RuntimeError):
    """A simulation of the sweep did not run through."""


def deck(code, temperatures, header, netlist):
    loop = " ".join(str(degc) for degc in temperatures)
    return f"""* sweep at code {code}
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code={code}
.include {ROOT}/bench/betrim_tb.spice
Vsup vdd_src 0 {{vdd}}
Vref vref_src 0 1.2
.control
foreach degc {loop}
  option temp=$degc
  tran 50n {RUN_SECONDS * 1e6:g}u
  wrdata code{code}_{{$degc}}.dat v(capp) v(capn)
  destroy all
end
.endc
.end
"""


def simulate(folder, code, temperatures):
    """Four state outputs at each temperature, in volts, ordered as STATE_NAMES."""
    name = f"sweep_code{code}"
    (folder / f"{name}.sp").write_text(deck(code, temperatures, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    trouble = [match.group(0) for match in SPICE_TROUBLE.finditer(text)]
    if done.returncode or trouble:
        raise SweepError(f"ngspice failed on {name}.sp (exit {done.returncode}): {trouble[:2]}")
    outputs = {}
    for degc in temperatures:
        time, (positive, negative) = read_wrdata(folder / f"code{code}_{degc}.dat", 2)
        outputs[degc] = state_outputs(time, positive, negative, 4)
    return outputs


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
    if TRIM_DEGC not in temperatures or max(temperatures) == TRIM_DEGC:
        print(f"error: the temperatures must hold {TRIM_DEGC} C and one above it", file=sys.stderr)
        return 2
    try:
        untrimmed = simulate(folder, NOMINAL_CODE, [TRIM_DEGC])[TRIM_DEGC]
        reading = four_state_means(untrimmed)[0]
        print(f"reading at {TRIM_DEGC} C and code {NOMINAL_CODE}: {reading * 1e3:.2f} mV")
        code = trim_code(reading, NOMINAL_CODE)
        outputs = simulate(folder, code, temperatures)
        means = [four_state_means(states)[0] for states in outputs.values()]
        errors = one_point_errors(temperatures, means)
        two_point = two_point_errors(temperatures, means, TRIM_DEGC, max(temperatures))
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
