import math
import os
import sys
from pathlib import Path

from bench.measure import (DEGC_TOLERANCE, MeasureError, four_state_means, read_wrdata, sample, sample_times,
                           settle_time, state_outputs)
from trim import SLOPE_V_PER_DEGC

STARTUP_STATES = 20
SUPPLY_LEVELS = (2.7, 3.0, 3.3, 3.6)
STATES_PER_LEVEL = 5


def startup_readings(time, positive, negative):
    """Times and values of the four-state reading, updated after every state from the fourth on."""
    readings = four_state_means(state_outputs(time, positive, negative, STARTUP_STATES))
    return sample_times(len(readings), first=4), readings


def startup(time, positive, negative):
    """settle_us: when the four-state reading stays within 1 C of its final value."""
    times, readings = startup_readings(time, positive, negative)
    settled = settle_time(times, readings, DEGC_TOLERANCE * SLOPE_V_PER_DEGC)
    return {"settle_us": settled * 1e6, "final_mv": readings[-1] * 1e3}


def supply(time, positive, negative, regulated):
    """line_mv and vreg_change_mv: spread of the four-state means over the supply levels, in mV."""
    outputs, rails = [], []
    for level in range(len(SUPPLY_LEVELS)):
        first = STATES_PER_LEVEL * level + 2
        outputs.append(four_state_means(state_outputs(time, positive, negative, 4, first))[0])
        rails.append(sum(sample(time, regulated, at) for at in sample_times(4, first)) / 4)
    return {"line_mv": (max(outputs) - min(outputs)) * 1e3, "vreg_change_mv": (max(rails) - min(rails)) * 1e3,
            **{f"out_{int(level * 10)}_mv": value * 1e3 for level, value in zip(SUPPLY_LEVELS, outputs)}}


def mismatch(time, positive, negative):
    """one_state_mv (CHOP = 00, the fourth state after t = 0) and average_mv of the four, before trim."""
    outputs = state_outputs(time, positive, negative, 4, first=2)
    return {"one_state_mv": outputs[3] * 1e3, "average_mv": four_state_means(outputs)[0] * 1e3}


def trim(text):
    """Step and range of the trim DAC from the lines 'trim_out CODE VOLTS' of the run's log."""
    outputs = {}
    for line in text.splitlines():
        if line.startswith("trim_out"):
            words = line.split()
            try:
                code, volts = int(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise MeasureError(f"the line {line!r} is not 'trim_out CODE VOLTS'") from None
            if code in outputs or not 0 <= code <= 63 or not math.isfinite(volts):
                raise MeasureError(f"the line {line!r} repeats a code, names none of 0 to 63 or holds no number")
            outputs[code] = volts
    if len(outputs) != 64:
        raise MeasureError(f"the log holds {len(outputs)} of the 64 codes")
    # A higher code sinks more bleed current, so every step lowers the output.
    steps = [outputs[code] - outputs[code + 1] for code in range(63)]
    return {"step_min_mv": min(steps) * 1e3, "step_max_mv": max(steps) * 1e3,
            "range_up_degc": (outputs[0] - outputs[32]) / SLOPE_V_PER_DEGC,
            "range_down_degc": (outputs[32] - outputs[63]) / SLOPE_V_PER_DEGC}


BENCHES = {"startup": (startup, 2), "supply": (supply, 3), "mismatch": (mismatch, 2), "trim": (trim, 0)}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m bench.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    function, vectors = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if vectors:
            time, values = read_wrdata(folder / f"{argv[0]}.dat", vectors)
            figures = function(time, *values)
        elif (folder / "run.log").is_file():
            figures = function((folder / "run.log").read_text(errors="replace"))
        else:
            raise MeasureError(f"{folder / 'run.log'} was not written")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
