import math
import re

import numpy

from bench.spice import SPICE_TROUBLE as BENCH_TROUBLE
from bench.spice import run_ngspice
from trim import nominal_output

FIT_DEGC = (-20, 37, 85)
TNOM_DEGC = 27.0
VREF = 1.2
VREG_NOMINAL = 2.4
VOUTN_NOMINAL = 20 / 93 * VREG_NOMINAL
IBL_VOLTS = 0.73  # diode voltage of the bleed's bias input
RU_VOLTS = (0.70, 0.69)  # one unit biased as an Rptat unit, near Vbe
VOUTN_HELD = 0.40
REGULATOR_VDD = (2.7, 3.0, 3.6)
COPIES = 2
AREA_RATIO = 8
CODES = (0, 32, 63)
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15

SPICE_TROUBLE = re.compile(BENCH_TROUBLE.pattern + r"|singular matrix|gmin stepping failed|unrecognized parameter", re.M)
RESULT = re.compile(r"^fit_(\w+)_(m?\d+) = (.*)$", re.M)

# What each block deck must print at every fit temperature
KEYS = {
    "core": ("iout", "ivreg", "iibl"),
    "resistor": ("ru",),
    "output": ("rout", "voutn_open", "ivoutn", "ivreg"),
    "bleed": ("ibleed0", "ibleed32", "ibleed63", "vfbo", "ivreg"),
    "regulator": tuple(f"vreg{index}" for index in range(len(REGULATOR_VDD))),
}


class FitError(RuntimeError):
    """A block run that did not finish, or results that give no model."""


def thermal_voltage(degc):
    return BOLTZMANN_OVER_Q * (degc + KELVIN)


def nominal_voutp(degc):
    return VOUTN_NOMINAL + nominal_output(degc)


def _deck(title, header, netlist, body, steps):
    """A block deck that steps the fit temperatures in one run. steps maps each temperature to the
    control lines that set its sources, and printed maps each result name to its expression."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", body.strip(), ".control", "set num_threads=1",
             "set numdgt=12"]
    for degc, (alters, printed) in steps.items():
        lines.append(f"option temp={degc}")
        lines += alters
        lines.append("op")
        for name, expression in printed.items():
            # echo keeps six digits, print keeps numdgt
            vector = f"fit_{name}_{degc}".replace("-", "m")
            lines += [f"let {vector} = {expression}", f"print {vector}"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# BLOCK DECKS

def core_deck(header, netlist, temperatures=FIT_DEGC):
    body = f"""
Vreg vreg 0 {VREG_NOMINAL}
XDRV 0 vreg s1 s1b vreg 0 chop_driver
XCORE vreg 0 0 vreg 0 vreg s1 s1b vbp vbp vbpc vbnc iout ibl ptat_core
XBIAS vreg 0 vbp vbpc vbnc core_bias
Vout iout 0 {nominal_voutp(27):.6f}
Vibl ibl 0 {IBL_VOLTS}
"""
    steps = {degc: ([f"alter vout dc={nominal_voutp(degc):.6f}"],
                    {"iout": "i(vout)", "ivreg": "-i(vreg)", "iibl": "i(vibl)"}) for degc in temperatures}
    return _deck("core block, CHOP 00, IOUT held at the nominal VOUTP", header, netlist, body, steps)


def resistor_deck(header, netlist, temperatures=FIT_DEGC):
    high, low = RU_VOLTS
    body = f"""
Va a 0 {high}
Vb b 0 {low}
XRU a b 0 rhigh w=2u l=16u
"""
    steps = {degc: ([], {"ru": f"{high - low}/(-i(va))"}) for degc in temperatures}
    return _deck("one rhigh unit", header, netlist, body, steps)


def output_deck(header, netlist, temperatures=FIT_DEGC):
    body = f"""
Vreg vreg 0 {VREG_NOMINAL}
Vregb vregb 0 {VREG_NOMINAL}
XOUTA voutpa pina voutna vreg 0 0 0 vreg output_stage
Vpa voutpa 0 {nominal_voutp(27):.6f}
XOUTB voutpb pinb voutnb vregb 0 0 0 vregb output_stage
Vpb voutpb 0 {nominal_voutp(27):.6f}
Vnb voutnb 0 {VOUTN_HELD}
"""
    steps = {degc: ([f"alter vpa dc={nominal_voutp(degc):.6f}", f"alter vpb dc={nominal_voutp(degc):.6f}"],
                    {"rout": f"{nominal_voutp(degc):.6f}/(-i(vpa))", "voutn_open": "v(voutna)",
                     "ivoutn": "i(vnb)", "ivreg": "-i(vreg)"}) for degc in temperatures}
    return _deck("output stage, VOUTP held at the nominal VOUTP", header, netlist, body, steps)


def _trim_pins(code, high):
    pins = []
    for bit in range(6):
        on = (code >> bit) & 1
        pins += [high if on else "0", "0" if on else high]
    return " ".join(pins)


def bleed_deck(header, netlist, iptat, temperatures=FIT_DEGC):
    """iptat maps each temperature to the current that the core's bleed copy feeds into IBL."""
    lines = []
    for code in CODES:
        lines += [f"Vreg{code} vreg{code} 0 {VREG_NOMINAL}",
                  f"Ibl{code} 0 ibl{code} {iptat[temperatures[0]]:.6e}",
                  f"Vp{code} voutp{code} 0 {nominal_voutp(27):.6f}",
                  f"XBLEED{code} vreg{code} 0 ibl{code} {_trim_pins(code, f'vreg{code}')} voutp{code} r0top{code} r0top{code} iref{code} bleed"]
    steps = {}
    for degc in temperatures:
        alters = []
        for code in CODES:
            alters += [f"alter ibl{code} dc={iptat[degc]:.6e}", f"alter vp{code} dc={nominal_voutp(degc):.6f}"]
        printed = {f"ibleed{code}": f"-i(vp{code})" for code in CODES}
        printed["vfbo"] = "v(r0top32)"
        printed["ivreg"] = "-i(vreg32)"
        steps[degc] = (alters, printed)
    return _deck("bleed at codes 0, 32 and 63, IBL fed with the core's copy, VOUTP held", header, netlist,
                 "\n".join(lines), steps)


def regulator_deck(header, netlist, load, temperatures=FIT_DEGC):
    """load maps each temperature to the current that the blocks draw from VREG."""
    lines = [f"Vref vref 0 {VREF}"]
    for index, vdd in enumerate(REGULATOR_VDD):
        lines += [f"Vdd{index} vdd{index} 0 {vdd}",
                  f"XREG{index} vdd{index} 0 vref vreg{index} fb{index} fb{index} vdd{index} 0 regulator",
                  f"Iload{index} vreg{index} 0 {load[temperatures[0]]:.6e}"]
    steps = {degc: ([f"alter iload{index} dc={load[degc]:.6e}" for index in range(len(REGULATOR_VDD))],
                    {f"vreg{index}": f"v(vreg{index})" for index in range(len(REGULATOR_VDD))}) for degc in temperatures}
    return _deck("regulator at 2.7, 3.0 and 3.6 V with the blocks' load", header, netlist, "\n".join(lines), steps)


# RUNS

def parse_results(text, name, temperatures=FIT_DEGC):
    """Results of one block deck from its log, by result name and temperature."""
    found = {}
    for match in RESULT.finditer(text):
        try:
            value = float(match.group(3))
        except ValueError:
            raise FitError(f"{name}: the result {match.group(1)} at {match.group(2)} C reads {match.group(3)!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{name}: the result {match.group(1)} at {match.group(2)} C is not finite")
        found[(match.group(1), int(match.group(2).replace("m", "-")))] = value
    missing = [f"{key} at {degc} C" for degc in temperatures for key in KEYS[name] if (key, degc) not in found]
    if missing:
        raise FitError(f"{name}: no result for {', '.join(missing[:3])}")
    return {key: {degc: found[(key, degc)] for degc in temperatures} for key in KEYS[name]}


def run_deck(folder, name, text, temperatures=FIT_DEGC):
    return parse_results(run_ngspice(folder, f"fit_{name}", text, FitError, SPICE_TROUBLE), name, temperatures)


def run_blocks(folder, header, netlist, temperatures=FIT_DEGC):
    """Every block deck, in the order in which each feeds the next."""
    blocks = {}
    blocks["core"] = run_deck(folder, "core", core_deck(header, netlist, temperatures), temperatures)
    blocks["resistor"] = run_deck(folder, "resistor", resistor_deck(header, netlist, temperatures), temperatures)
    blocks["output"] = run_deck(folder, "output", output_deck(header, netlist, temperatures), temperatures)
    iptat = {degc: blocks["core"]["iout"][degc] / COPIES for degc in temperatures}
    blocks["bleed"] = run_deck(folder, "bleed", bleed_deck(header, netlist, iptat, temperatures), temperatures)
    load = {degc: blocks["core"]["ivreg"][degc] + blocks["bleed"]["ivreg"][degc] + blocks["output"]["ivreg"][degc]
            for degc in temperatures}
    blocks["regulator"] = run_deck(folder, "regulator", regulator_deck(header, netlist, load, temperatures), temperatures)
    return blocks


# FIT

def _line(temperatures, values):
    """Value at TNOM and relative slope per kelvin of a least-squares line."""
    slope, intercept = numpy.polyfit([degc - TNOM_DEGC for degc in temperatures], values, 1)
    return intercept, slope / intercept


def _check(name, value, low, high):
    if not low <= value <= high:
        raise FitError(f"the fitted {name} = {value:.6g} lies outside {low:g} to {high:g}, so a block run is wrong")
    return value


def fit(blocks, vdd):
    """Model parameters from the block results at one corner. vdd is the corner's supply."""
    temperatures = sorted(blocks["resistor"]["ru"])
    if len(temperatures) < 3:
        raise FitError("the fit needs three or more temperatures")
    offsets = [degc - TNOM_DEGC for degc in temperatures]

    # RHIGH UNIT
    ru = [blocks["resistor"]["ru"][degc] for degc in temperatures]
    tc2, tc1, ru27 = numpy.polyfit(offsets, ru, 2)
    scale = {degc: ru[index] / ru27 for index, degc in enumerate(temperatures)}
    params = {"ru": _check("ru", ru27, 1e3, 1e5), "tc1": tc1 / ru27, "tc2": tc2 / ru27}

    # PTAT CORE
    emission = [blocks["core"]["iout"][degc] * blocks["resistor"]["ru"][degc]
                / (COPIES * thermal_voltage(degc) * math.log(AREA_RATIO)) for degc in temperatures]
    params["nf"], params["tnf"] = _line(temperatures, emission)
    _check("nf", params["nf"], 0.9, 1.2)

    # OUTPUT STAGE
    params["rout_units"] = _check("rout_units", numpy.mean([blocks["output"]["rout"][degc] / blocks["resistor"]["ru"][degc]
                                                            for degc in temperatures]), 5, 80)
    params["voutn_ratio"] = _check("voutn_ratio", numpy.mean([blocks["output"]["voutn_open"][degc] / VREG_NOMINAL
                                                              for degc in temperatures]), 0.1, 0.4)
    thevenin = [(blocks["output"]["voutn_open"][degc] - VOUTN_HELD) / blocks["output"]["ivoutn"][degc]
                / blocks["resistor"]["ru"][degc] for degc in temperatures]
    params["voutn_units"] = _check("voutn_units", numpy.mean(thevenin), 2, 80)

    # BLEED
    r0 = {degc: 20 * blocks["resistor"]["ru"][degc] for degc in temperatures}
    bleed = blocks["bleed"]
    params["divider_ratio"] = _check("divider_ratio", numpy.mean([bleed["vfbo"][degc] / VREG_NOMINAL
                                                                  for degc in temperatures]), 0.1, 0.5)
    gain = [bleed["ibleed32"][degc] * r0[degc] / (params["divider_ratio"] * VREG_NOMINAL) for degc in temperatures]
    params["bleed_gain"], params["bleed_tc"] = _line(temperatures, gain)
    _check("bleed_gain", params["bleed_gain"], 1, 4)
    params["lsb"] = _check("lsb", numpy.mean([(bleed["ibleed63"][degc] - bleed["ibleed0"][degc]) / (63 * bleed["ibleed32"][degc])
                                              for degc in temperatures]), 1e-4, 1e-2)

    # REGULATOR
    low, high = REGULATOR_VDD.index(min(REGULATOR_VDD)), REGULATOR_VDD.index(max(REGULATOR_VDD))
    regulator = blocks["regulator"]
    # Anchored at the corner's own supply, so the model is exact there whatever the line's curvature.
    at_vdd = [numpy.interp(vdd, REGULATOR_VDD, [regulator[f"vreg{index}"][degc] for index in range(len(REGULATOR_VDD))])
              for degc in temperatures]
    vreg27, params["vreg_tc"] = _line(temperatures, at_vdd)
    params["vreg_gain"] = _check("vreg_gain", vreg27 / VREF, 1.8, 2.2)
    line = [(regulator[f"vreg{high}"][degc] - regulator[f"vreg{low}"][degc]) / (REGULATOR_VDD[high] - REGULATOR_VDD[low])
            / (1 + params["vreg_tc"] * (degc - TNOM_DEGC)) for degc in temperatures]
    params["vreg_line"] = float(numpy.mean(line))
    params["vdd_nom"] = vdd
    return {name: float(value) for name, value in params.items()}


def model_card(params, name="betrim_fit"):
    """The .model line for the compiled Verilog-A module."""
    words = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} betrim {words}"


def summary(params):
    """Fitted figures, one 'name = value' line each."""
    return "\n".join(f"fit_{key} = {value:.6g}" for key, value in params.items())
