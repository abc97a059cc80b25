import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.measure import MeasureError
from bench.post import RANGE_CODES, trim
from bench.spice import OP_TROUBLE, run_ngspice, signoff_inputs
from bench.sweep import ROOT, SweepError, pool_size
from trim import NOMINAL_CODE

BITS = 6
# The regulator's output resistance at DC is 12 to 21 Ohm over the corners.
VREG_OHMS = 20
FEED = ("vreg", "ibl", "core")
FEED_LINE = re.compile(r"^feed (\d+) (\S+) (\S+) (\S+)$", re.M)


class TrimDacError(RuntimeError):
    """A run of the trim bench did not run through."""


def circuit_deck(codes, header, netlist):
    """The whole circuit at each code, CHOP 00. Each code also prints what the bleed deck needs: VREG, the
    core's copy into IBL, and the core's current into VOUTP (the sink's current plus that of Rout)."""
    loop = " ".join(str(code) for code in codes)
    return f"""* Betrim whole circuit at trim codes {loop}, CHOP 00
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code={codes[0]}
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
  let vreg = v(xdut.vreg)
  let ibl = @n.xdut.xsensor.xbleed.xmn1.nsg13_hv_nmos[ids]
  let core = @n.xdut.xsensor.xbleed.xmn13.nsg13_hv_nmos[ids] - @n.xdut.xsensor.xout.xro1.nr1[ibody]
  echo "range_out $step $&output"
  echo "feed $step $&vreg $&ibl $&core"
  destroy all
end
.endc
.end
"""


def trim_pins(source):
    """Each bit of the voltage on node code, and its inverse, at the level of node source through 1 kOhm."""
    lines = []
    for bit in range(BITS):
        value = f"(floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))"
        lines += [f"Bt{bit} t{bit}_src 0 V = v({source}) * {value}",
                  f"Bt{bit}b t{bit}b_src 0 V = v({source}) * (1 - {value})",
                  f"Rt{bit} t{bit}_src t{bit} 1k",
                  f"Rt{bit}b t{bit}b_src t{bit}b 1k"]
    return "\n".join(lines)


def bleed_deck(feed, header, netlist):
    """The bleed at every code, loaded by the output stage, with the rest of VOUTP's current, IBL and VREG as
    the whole circuit gives them at code 32."""
    vreg, ibl, core = feed
    pins = " ".join(f"t{bit} t{bit}b" for bit in range(BITS))
    last = 2 ** BITS - 1
    return f"""* Betrim bleed at every trim code, with its output stage
.include {header}
.include {netlist}
Vreg vreg_src 0 {vreg:.6g}
Rreg vreg_src vreg {VREG_OHMS}
Ibl 0 ibl {ibl:.6e}
Icore 0 vo {core:.6e}
Vcode code 0 0
{trim_pins("vreg_src")}
Xbleed vreg 0 ibl {pins} vo r0top r0top iref bleed
Xout vo voutp voutn vreg 0 0 0 vreg output_stage
.control
set num_threads=1
dc vcode 0 {last} 1
let output = v(voutp) - v(voutn)
let index = 0
while index < {last + 1}
  let value = output[index]
  echo "trim_out $&index $&value"
  let index = index + 1
end
.endc
.end
"""


def bleed_feed(text, code=NOMINAL_CODE):
    """VREG, the current into IBL and the core's current into VOUTP printed by the whole circuit at code."""
    found = [match for match in FEED_LINE.finditer(text) if int(match.group(1)) == code]
    if len(found) != 1:
        raise TrimDacError(f"the whole circuit printed {len(found)} feed lines at code {code}, not one")
    try:
        values = [float(word) for word in found[0].groups()[1:]]
    except ValueError:
        raise TrimDacError(f"the feed line {found[0].group(0)!r} does not hold three numbers") from None
    if not 2.0 < values[0] < 3.0 or not all(0 < value < 1e-4 for value in values[1:]):
        raise TrimDacError(f"the feed line {found[0].group(0)!r} holds no VREG near 2.4 V and two currents below 100 uA")
    return dict(zip(FEED, values))


def run(folder, name, text):
    return run_ngspice(folder, name, text, TrimDacError, OP_TROUBLE)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = signoff_inputs(TrimDacError)
        centre = run(folder, "trim_circuit", circuit_deck([NOMINAL_CODE], header, netlist))
        feed = bleed_feed(centre)
        ends = [code for code in RANGE_CODES if code != NOMINAL_CODE]
        decks = {"trim_circuit_ends": circuit_deck(ends, header, netlist),
                 "trim_bleed": bleed_deck([feed[name] for name in FEED], header, netlist)}
        with ThreadPoolExecutor(pool_size(len(decks))) as pool:
            texts = list(pool.map(lambda item: run(folder, *item), decks.items()))
        figures = trim("\n".join([centre, *texts]))
    except (TrimDacError, SweepError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
