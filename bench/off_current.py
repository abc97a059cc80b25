import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench.measure import MeasureError, read_wrdata
from bench.offmode import current_figures
from bench.spice import run_ngspice, signoff_inputs
from bench.sweep import ROOT, pool_size

TEMPERATURES = (-20, -5, 10, 25, 40, 55, 70, 85)
RUN_SECONDS = 40e-6
WINDOW_SECONDS = 5e-6


class OffCurrentError(RuntimeError):
    """A run of the off current did not run through."""


def deck(degc, header, netlist):
    return f"""* Betrim off current at {degc} C, EN low and DVDD up
.include {header}
.include {netlist}
.include {ROOT}/spice/sensor.spice
.include {ROOT}/spice/betrim.spice
.param code=32

* PINS
Vsup vdd_src 0 PWL(0 0 10u {{vdd}})
Rvdd vdd_src vdd_pkg 10
Lvdd vdd_pkg vdd 1n
Vref vref_src 0 PWL(0 0 10u 1.2)
Rvref vref_src vref 10k
Vdvdd dvdd_src 0 {{dvdd}}
Rdvdd dvdd_src dvdd 100
Ren 0 en 1k
Rchop0 0 chop0 1k
Rchop1 0 chop1 1k
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 dvdd_src trim5 1k
Xdut vdd 0 dvdd vref en chop0 chop1 trim0 trim1 trim2 trim3 trim4 trim5 voutp voutn mode sdclk sdrst bs betrim
.include {ROOT}/bench/analog_pins.spice
.include {ROOT}/bench/adc_load.spice

.control
set num_threads=1
option temp={degc}
save i(Vsup) xdut.vreg voutp voutn
tran 50n {RUN_SECONDS * 1e6:g}u
let idd = -i(Vsup)
wrdata off_{degc}.dat idd v(xdut.vreg) v(voutp) v(voutn)
.endc
.end
"""


def measure(path):
    """Mean VDD current over the last WINDOW_SECONDS of a run, its drift, and VREG and the outputs at the end."""
    time, (supply, regulated, voutp, voutn) = read_wrdata(path, 4)
    if time[-1] < RUN_SECONDS * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {time[-1] * 1e6:.3f} us, before {RUN_SECONDS * 1e6:g} us")
    figures = current_figures(time, supply, time[-1] - WINDOW_SECONDS, time[-1], "off")
    figures["vreg_mv"] = regulated[-1] * 1e3
    figures["outputs_mv"] = max(voutp[-1], voutn[-1], key=abs) * 1e3
    return figures


def simulate_one(folder, degc, header, netlist):
    run_ngspice(folder, f"off_{degc}", deck(degc, header, netlist), OffCurrentError)
    return measure(folder / f"off_{degc}.dat")


def table(results):
    names = list(next(iter(results.values())))
    lines = ["degc," + ",".join(names)]
    lines += [f"{degc}," + ",".join(f"{figures[name]:.6g}" for name in names) for degc, figures in results.items()]
    return "\n".join(lines) + "\n"


def summary(results):
    """The highest off current and its temperature, and the drift furthest from zero, with its sign."""
    if not results:
        raise MeasureError("no temperature gave an off current")
    worst = max(results, key=lambda degc: results[degc]["off_na"])
    return {"off_na_max": results[worst]["off_na"], "off_na_max_degc": worst,
            "off_drift_worst_na": max((figures["off_drift_na"] for figures in results.values()), key=abs)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = signoff_inputs(OffCurrentError)
        with ThreadPoolExecutor(pool_size(len(TEMPERATURES))) as pool:
            results = dict(zip(TEMPERATURES, pool.map(lambda degc: simulate_one(folder, degc, header, netlist),
                                                      TEMPERATURES)))
    except (OffCurrentError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = table(results)
    (folder / "off_current.csv").write_text(text)
    print(text, end="")
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
