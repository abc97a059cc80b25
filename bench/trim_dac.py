import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.measure import MeasureError
from bench.post import trim
from bench.spice import run_ngspice, signoff_inputs
from bench.sweep import ROOT

CODES = range(64)
CHUNKS = 4


class TrimDacError(RuntimeError):
    """A run of the trim DAC did not run through."""


def deck(codes, header, netlist):
    loop = " ".join(str(code) for code in codes)
    return f"""* Betrim trim DAC, codes {codes[0]} to {codes[-1]}, CHOP 00
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code=32
.include {ROOT}/bench/betrim_tb.spice
Vchop0 chop0_src 0 0
Vchop1 chop1_src 0 0
Vsup vdd_src 0 {{vdd}}
Vref vref_src 0 1.2
.control
set num_threads=1
foreach step {loop}
  alterparam code = $step
  reset
  op
  let output = v(voutp) - v(voutn)
  echo "trim_out $step $&output"
  destroy all
end
.endc
.end
"""


def run_chunk(folder, index, codes, header, netlist):
    return run_ngspice(folder, f"trim_dac_{index}", deck(codes, header, netlist), TrimDacError)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # Each operating point takes several seconds, so the codes are split over processes run side by side.
    chunks = [list(CODES)[index::CHUNKS] for index in range(CHUNKS)]
    jobs = max(1, min(CHUNKS, len(os.sched_getaffinity(0))))
    try:
        header, netlist = signoff_inputs(TrimDacError)
        with ThreadPoolExecutor(jobs) as pool:
            texts = list(pool.map(lambda args: run_chunk(folder, *args, header, netlist), enumerate(chunks)))
        figures = trim("\n".join(texts))
    except (TrimDacError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
