import os
import sys
from pathlib import Path

from bench.measure import MeasureError, four_state_means, read_rows
from bench.mismatch import LATCHES, latch_share, state_name
from bench.spice import OP_TROUBLE, run_ngspice, signoff_inputs
from bench.sweep import ROOT, STATE_NAMES
from trim import NOMINAL_CODE

SUPPLY_LEVELS = (2.7, 3.0, 3.3, 3.6)
DATA = "supply.dat"
# The supply source is read back from the deck's own node, so it holds the level asked for exactly.
LEVEL_TOLERANCE = 1e-6


class SupplyError(RuntimeError):
    """The supply bench's simulation did not run through."""


def sweep_points():
    """(CHOP1, CHOP0, supply) of each operating point, in the order in which the sweep visits them.

    Each point of a dc sweep starts from the solution of the one before. A supply step of 0.3 V and a CHOP0
    rise converge from there in a few iterations, while a CHOP0 fall or a CHOP1 change needs a fresh start.
    So the supply climbs with CHOP0 low, CHOP0 rises at 3.6 V and the supply falls back, once for each
    CHOP1, and the run costs two fresh starts in all."""
    points = []
    for chop1 in (0, 1):
        points += [(chop1, 0, level) for level in SUPPLY_LEVELS]
        points += [(chop1, 1, level) for level in reversed(SUPPLY_LEVELS)]
    return points


def table_function(values):
    """A B source's pwl of v(step) that gives values at the steps 0, 1, 2 and on."""
    pairs = ", ".join(f"{step}, {value:g}" for step, value in enumerate(values))
    return f"pwl(v(step), {pairs})"


def deck(header, netlist, code=NOMINAL_CODE):
    """The whole circuit at one code as operating points at every point of sweep_points(), in one dc sweep."""
    points = sweep_points()
    probes = " ".join(f"v(xdut.xsensor.{name}) v(xdut.xsensor.{name}b)" for name in LATCHES)
    return f"""* Betrim output against supply at code {code}, four chop states at 2.7, 3.0, 3.3 and 3.6 V
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code={code}
.include {ROOT}/bench/betrim_tb.spice

* OPERATING POINTS
Vstep step 0 0
Bsupply vdd_src 0 V = {table_function([level for _, _, level in points])}
Bbit1 bit1 0 V = {table_function([chop1 for chop1, _, _ in points])}
Bbit0 bit0 0 V = {table_function([chop0 for _, chop0, _ in points])}
Bchop1 chop1_src 0 V = {{dvdd}} * v(bit1)
Bchop0 chop0_src 0 V = {{dvdd}} * v(bit0)
Vref vref_src 0 1.2
* A fresh start without the plain Newton attempt, and with gmin stepped a hundredfold, takes about
* 2,000 iterations instead of 2,470.
.option noopiter gminfactor=100

.control
set num_threads=1
set wr_singlescale
dc vstep 0 {len(points) - 1} 1
let output = v(voutp) - v(voutn)
wrdata {DATA} v(vdd_src) v(bit1) v(bit0) output v(xdut.vreg) {probes}
.endc
.end
"""


def read_points(path, code=NOMINAL_CODE):
    """The four state outputs and the four VREG values at each supply level, ordered as STATE_NAMES, and
    the largest distance of a latch from its rail as a share of VREG. Fails on a point that is missing,
    repeated or off the levels, and on a latch that did not resolve."""
    columns = 6 + 2 * len(LATCHES)
    path, rows = read_rows(path, columns, columns,
                           "rows of the step, the supply, CHOP1, CHOP0, the output, VREG and the latches")
    found, furthest = {}, 0.0
    for number, words in rows:
        supply, chop1, chop0, output, regulated, latches = words[1], words[2], words[3], words[4], words[5], words[6:]
        levels = [level for level in SUPPLY_LEVELS if abs(supply - level) <= LEVEL_TOLERANCE]
        if not levels:
            raise MeasureError(f"{path}:{number} holds a supply of {supply:.6f} V, not one of the bench's levels")
        if chop0 not in (0, 1) or chop1 not in (0, 1):
            raise MeasureError(f"{path}:{number} holds CHOP bits {chop1:g} and {chop0:g}, not 0 or 1")
        level, state = levels[0], state_name(int(chop1), int(chop0))
        if (level, state) in found:
            raise MeasureError(f"{path}:{number} repeats state {state} at {level} V")
        if not 2.0 < regulated < 3.0:
            raise MeasureError(f"{path}: VREG is {regulated:.3f} V in state {state} at {level} V")
        place = f"state {state} at {level} V"
        furthest = max(furthest, latch_share(path, latches, regulated, state, code, place))
        found[level, state] = (output, regulated)
    missing = [f"{state} at {level} V" for level in SUPPLY_LEVELS for state in STATE_NAMES
               if (level, state) not in found]
    if missing:
        raise MeasureError(f"{path} holds no point for {', '.join(missing)}")
    outputs = {level: [found[level, state][0] for state in STATE_NAMES] for level in SUPPLY_LEVELS}
    rails = {level: [found[level, state][1] for state in STATE_NAMES] for level in SUPPLY_LEVELS}
    return outputs, rails, furthest


def figures(outputs, rails):
    """line_mv and vreg_change_mv: spread over the supply levels of the four-state reading and of the mean
    of VREG over the four states, in mV, with the reading at each level."""
    readings = {level: four_state_means(outputs[level])[0] for level in SUPPLY_LEVELS}
    means = {level: sum(rails[level]) / len(rails[level]) for level in SUPPLY_LEVELS}
    found = {"line_mv": (max(readings.values()) - min(readings.values())) * 1e3,
             "vreg_change_mv": (max(means.values()) - min(means.values())) * 1e3}
    found.update({f"out_{round(level * 10)}_mv": readings[level] * 1e3 for level in SUPPLY_LEVELS})
    return found


def table(outputs, rails):
    lines = [f"operating points at code {NOMINAL_CODE}, VOUTP - VOUTN and VREG in mV",
             "  VDD V" + "".join(f"   state {name}" for name in STATE_NAMES) + "    average       VREG"]
    for level in SUPPLY_LEVELS:
        lines.append(f"{level:7.1f}" + "".join(f"{volts * 1e3:12.2f}" for volts in outputs[level])
                     + f"{four_state_means(outputs[level])[0] * 1e3:11.3f}"
                     + f"{sum(rails[level]) / len(rails[level]) * 1e3:11.3f}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = signoff_inputs(SupplyError)
        run_ngspice(folder, "supply", deck(header, netlist), SupplyError, OP_TROUBLE)
        outputs, rails, furthest = read_points(folder / DATA)
        found = figures(outputs, rails)
    except (SupplyError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"supply: every latch within {furthest * 100:.2f} % of VREG of its rail", file=sys.stderr)
    print(table(outputs, rails))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
