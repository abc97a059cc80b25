from pathlib import Path

from bench.measure import read_wrdata
from bench.spice import ROOT, ModelError, compile_model, run_ngspice, signoff_inputs
from bench.sweep import RUN_SECONDS, flagged_states, sequencer_text
from model.fit import SPICE_TROUBLE, FitError, fit, model_card, run_blocks

PINS = "VDD VSS DVDD VREF EN CHOP0 CHOP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUTP VOUTN"
# The model holds the analog mode alone, so the pins of the digital mode end at the wrapper.
DIGITAL_PINS = "MODE SDCLK SDRST BS"
STATIC_CHOP = "Vchop0 chop0_src 0 0\nVchop1 chop1_src 0 0"


ERRORS = (ModelError, FitError)


def environment():
    """Header and netlist that signoff gave this run, and the corner's supply."""
    header, netlist, vdd = signoff_inputs(ModelError, ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"))
    try:
        return header, netlist, float(vdd)
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is {vdd!r}, not a voltage") from None


def wrapper(params):
    """The betrim subcircuit around the model, so that the testbench instantiates it as the macro."""
    return "\n".join([model_card(params), f".subckt betrim {PINS} {DIGITAL_PINS}", f"Nmodel {PINS} betrim_fit", ".ends betrim", ""])


def _run(folder, name, text):
    run_ngspice(folder, name, text, ModelError, SPICE_TROUBLE)


def _deck(title, header, osdi, code, vdd, control, chop=STATIC_CHOP):
    return f"""* {title}
.include {header}
.include betrim_model.spice
.param code={code}
.include {ROOT}/bench/betrim_tb.spice
{chop}
Vsup vdd_src 0 {vdd}
Vref vref_src 0 1.2
.control
pre_osdi {osdi}
set num_threads=1
{control}
.endc
.end
"""


def transfer(folder, header, osdi, params, code, vdd, first=-20, last=85, step=1):
    """DC output of the model over temperature, as (degc, VOUTP - VOUTN) pairs."""
    folder = Path(folder)
    (folder / "betrim_model.spice").write_text(wrapper(params))
    name = f"model_dc_code{code}"
    control = f"dc temp {first} {last} {step}\nwrdata {name}.dat v(voutp) v(voutn)"
    _run(folder, name, _deck(f"model transfer at code {code}", header, osdi, code, vdd, control))
    try:
        temperatures, (positive, negative) = read_wrdata(folder / f"{name}.dat", 2)
    except ValueError as error:
        raise ModelError(str(error)) from None
    expected = (last - first) // step + 1
    if len(temperatures) != expected:
        raise ModelError(f"{name}.dat holds {len(temperatures)} temperatures, not {expected}")
    return [(round(degc, 6), high - low) for degc, high, low in zip(temperatures, positive, negative)]


def states(folder, header, osdi, params, code, vdd, temperatures):
    """Four state outputs on the ADC capacitors at each temperature, as the transistor sweep samples them."""
    folder = Path(folder)
    (folder / "betrim_model.spice").write_text(wrapper(params))
    # The sequencer's Icarus run ends with the first transient, so each temperature is its own process.
    for degc in temperatures:
        name = f"model_tran_code{code}_{degc}"
        control = "\n".join([f"option temp={degc}", f"tran 50n {RUN_SECONDS * 1e6:g}u",
                             f"wrdata model_code{code}_{degc}.dat v(capp) v(capn) v(sample_valid) v(avg_valid)"])
        _run(folder, name, _deck(f"model in the testbench at code {code}, {degc} C", header, osdi, code, vdd, control,
                                 sequencer_text()))
    outputs = {}
    for degc in temperatures:
        try:
            outputs[degc] = flagged_states(folder / f"model_code{code}_{degc}.dat")
        except ValueError as error:
            raise ModelError(str(error)) from None
    return outputs


def fitted(folder):
    """Compile the model, run the block decks and fit them, at the corner of this run."""
    header, netlist, vdd = environment()
    osdi = compile_model(folder)
    params = fit(run_blocks(folder, header, netlist), vdd)
    return header, osdi, params, vdd
