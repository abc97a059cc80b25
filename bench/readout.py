import os
import sys
from pathlib import Path

from bench.seq import SeqError, figure, run
from bench.spice import ROOT

SOURCES = (ROOT / "rtl/readout.sv", ROOT / "rtl/sequencer.sv")
TESTBENCHES = {"timing": ROOT / "bench/readout_tb.sv", "reset": ROOT / "bench/readout_reset_tb.sv"}


def simulate(folder, name):
    """The log of one testbench, built and run in folder."""
    sources = [str(path) for path in SOURCES + (TESTBENCHES[name],)]
    run(["iverilog", "-g2012", "-o", f"readout_{name}.vvp", *sources], folder, f"readout_{name}.build.log")
    return run(["vvp", "-n", f"readout_{name}.vvp"], folder, f"readout_{name}.log")


def figures(timing, reset):
    """Figures of the two logs. A testbench that checked nothing, or whose reset test finished no
    conversion and aborted none, has not run its course."""
    found = {name: figure(timing, name, "readout_timing.log") for name in ("failures", "checks", "conversions")}
    found["unknown_outputs"] = figure(reset, "unknown_outputs", "readout_reset.log")
    for name in ("points_checked", "conversions", "aborts"):
        found[f"reset_{name}"] = figure(reset, name, "readout_reset.log")
    empty = [name for name in ("checks", "conversions", "reset_points_checked", "reset_conversions", "reset_aborts")
             if found[name] == 0]
    if empty:
        raise SeqError(f"the testbenches ran without {', '.join(empty)}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/readout/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        timing = simulate(folder, "timing")
        reset = simulate(folder, "reset")
        found = figures(timing, reset)
    except (SeqError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in timing.splitlines():
        if line.startswith(("count ", "FAIL ")):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
