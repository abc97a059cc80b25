import os
import re
import sys
from fractions import Fraction
from pathlib import Path

from bench.measure import MeasureError, read_rows, worst
from bench.spice import OP_TROUBLE, run_ngspice, signoff_inputs
from bench.trim_dac import BITS, VREG_OHMS
from trim import NOMINAL_CODE, TRIM_DEGC, nominal_output

CODES = (0, NOMINAL_CODE, 63)
VREG_VOLTS = 2.4
HELD_VOLTS = 1.0
FLAT_VOLTS = (0.8, 1.2)
SWEEP_VOLTS = tuple(round(0.6 + 0.1 * step, 1) for step in range(11))
# VOUTN is 20 of the divider's 93 RU of VREG, and VOUTP sits the nominal 37 C output above it.
VOUTP_VOLTS = 20 / 93 * VREG_VOLTS + nominal_output(TRIM_DEGC)
# Currents outside this window are a broken circuit, not a figure.
AMPS_RANGE = (1e-7, 1e-4)
DATA = "iref.dat"
# The core's copy sees the bleed's diode there, and its cascoded output barely feels the difference.
IBL_VOLTS = 0.73
IBL_LINE = re.compile(r"^ibl (\S+)$", re.M)
# A fresh start without the plain Newton attempt, and with gmin stepped a hundredfold, costs less.
OP_OPTIONS = ".option noopiter gminfactor=100"

# DESIGN RATIO
# Iref is 4 of the fold's 16 units into a diode of 3 sink units, copied by 37. Ibleed is the fold's 1:1
# copy plus the DAC's units of 1/(16 x 39) of it, 33 of them at code 32 with the one always on, and the
# sink doubles the sum.
IREF_SHARE = Fraction(4, 16) * Fraction(37, 3)
BLEED_SHARE = 2 * (1 + Fraction(NOMINAL_CODE + 1, 16 * 39))
DESIGN_RATIO = IREF_SHARE / BLEED_SHARE


class IrefError(RuntimeError):
    """A run of the iref bench did not run through."""


def core_deck(header, netlist):
    """The core alone, CHOP 00, from VREG through the regulator's resistance, with its output held at the
    37 C value of VOUTP. It prints the current of its copy into IBL."""
    return f"""* Betrim core copy into IBL, CHOP 00
.include {header}
.include {netlist}
Vreg vreg_src 0 {VREG_VOLTS}
Rreg vreg_src vreg {VREG_OHMS}
Xdriver 0 vreg s1 s1b vreg 0 chop_driver
Xcore vreg 0 0 vreg 0 vreg s1 s1b vbp vbp vbpc vbnc core_out ibl ptat_core
Xbias vreg 0 vbp vbpc vbnc core_bias
Vcore core_out 0 {VOUTP_VOLTS:.6f}
Vibl ibl 0 {IBL_VOLTS}
{OP_OPTIONS}
.control
set num_threads=1
op
let copy = i(vibl)
echo "ibl $&copy"
.endc
.end
"""


def core_copy(text):
    """The core's current into IBL, from the one line 'ibl AMPS' of the core deck's log."""
    found = IBL_LINE.findall(text)
    if len(found) != 1:
        raise IrefError(f"the core deck printed {len(found)} ibl lines, not one")
    try:
        amps = float(found[0])
    except ValueError:
        raise IrefError(f"the core deck printed ibl {found[0]!r}, not a number") from None
    if not AMPS_RANGE[0] < amps < AMPS_RANGE[1]:
        raise IrefError(f"the core's copy into IBL is {amps:g} A, outside {AMPS_RANGE[0]:g} to {AMPS_RANGE[1]:g} A")
    return amps


def pins(code, high):
    """The trim pins of a bleed at code, each bit and its inverse at node high or at VSS."""
    levels = []
    for bit in range(BITS):
        on = (code >> bit) & 1
        levels += [high if on else "0", "0" if on else high]
    return " ".join(levels)


def bleed_deck(header, netlist, ibl):
    """One bleed at each of CODES, each from its own VREG source through the regulator's resistance, fed ibl
    into IBL and with VOUTP held at its 37 C value. IREF of all three is swept over SWEEP_VOLTS."""
    lines = []
    for code in CODES:
        lines += [f"* CODE {code}",
                  f"Vreg{code} vreg{code}_src 0 {VREG_VOLTS}",
                  f"Rreg{code} vreg{code}_src vreg{code} {VREG_OHMS}",
                  f"Ibl{code} 0 ibl{code} {ibl:.6e}",
                  f"Xbleed{code} vreg{code} 0 ibl{code} {pins(code, f'vreg{code}_src')} voutp{code} r0top{code} "
                  f"r0top{code} iref{code} bleed",
                  f"Vvoutp{code} voutp{code} 0 {VOUTP_VOLTS:.6f}",
                  f"Vsense{code} iref iref{code} 0",
                  ""]
    currents = [f"let iref{code} = i(vsense{code})" for code in CODES]
    currents += [f"let ibleed{code} = -i(vvoutp{code})" for code in CODES]
    vectors = " ".join([f"iref{code}" for code in CODES] + [f"ibleed{code}" for code in CODES])
    first, last = SWEEP_VOLTS[0], SWEEP_VOLTS[-1]
    step = round(SWEEP_VOLTS[1] - SWEEP_VOLTS[0], 3)
    body = "\n".join(lines)
    controls = "\n".join(currents)
    return f"""* Betrim Iref and Ibleed at trim codes {' '.join(map(str, CODES))}
.include {header}
.include {netlist}

{body}
* IREF
Viref iref 0 {HELD_VOLTS}
{OP_OPTIONS}

.control
set num_threads=1
set wr_singlescale
dc viref {first} {last} {step}
{controls}
wrdata {DATA} {vectors}
.endc
.end
"""


def read_currents(path):
    """Iref and Ibleed in amps for each (code, IREF volts) of the sweep, from the bleed deck's wrdata file."""
    width = 1 + 2 * len(CODES)
    path, rows = read_rows(path, width, width, "rows of IREF volts and Iref and Ibleed at each code")
    found = {}
    for number, words in rows:
        volts, currents = words[0], words[1:]
        held = round(volts, 1)
        if abs(volts - held) > 1e-6 or held not in SWEEP_VOLTS:
            raise MeasureError(f"{path}:{number} holds IREF at {volts:g} V, not a step of the sweep")
        if any((code, held) in found for code in CODES):
            raise MeasureError(f"{path}:{number} repeats IREF at {held:g} V")
        if not all(AMPS_RANGE[0] < amps < AMPS_RANGE[1] for amps in currents):
            raise MeasureError(f"{path}:{number} holds a current outside {AMPS_RANGE[0]:g} to {AMPS_RANGE[1]:g} A")
        for index, code in enumerate(CODES):
            found[(code, held)] = (currents[index], currents[len(CODES) + index])
    missing = [f"{volts:g} V" for volts in SWEEP_VOLTS if (CODES[0], volts) not in found]
    if missing:
        raise MeasureError(f"{path} holds no point at {', '.join(missing)}")
    return found


def figures(currents):
    """Figures of the bench from the currents of read_currents, in percent unless named otherwise."""
    iref = {key: value[0] for key, value in currents.items()}
    held = {code: iref[(code, HELD_VOLTS)] for code in CODES}
    centre, bleed = currents[(NOMINAL_CODE, HELD_VOLTS)]
    low, high = FLAT_VOLTS
    flat = [(iref[(code, high)] - iref[(code, low)]) / held[code] for code in CODES]
    swing = [iref[(code, volts)] / held[code] - 1 for code in CODES for volts in SWEEP_VOLTS]
    return {"iref_code_pct": 100 * (held[CODES[-1]] - held[CODES[0]]) / centre,
            "iref_ratio_pct": 100 * (centre / bleed / float(DESIGN_RATIO) - 1),
            "iref_flat_pct": 100 * worst(flat),
            "iref_swing_pct": 100 * worst(swing),
            "iref_ua": centre * 1e6,
            "ibleed_ua": bleed * 1e6,
            "iref_over_ibleed": centre / bleed}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = signoff_inputs(IrefError)
        ibl = core_copy(run_ngspice(folder, "iref_core", core_deck(header, netlist), IrefError, OP_TROUBLE))
        run_ngspice(folder, "iref_bleed", bleed_deck(header, netlist, ibl), IrefError, OP_TROUBLE)
        found = figures(read_currents(folder / DATA))
    except (IrefError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    found["ibl_ua"] = ibl * 1e6
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
