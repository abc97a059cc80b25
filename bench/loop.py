import cmath
import math
import os
import sys
from pathlib import Path

from bench.measure import MeasureError, read_rows


def read_ac(path, vectors):
    """Frequency and one list of complex values for each vector, from an ngspice wrdata file of an AC run."""
    path, rows = read_rows(path, 3 * vectors, 3, "frequency, real and imaginary triples")
    frequency, values = [], [[] for _ in range(vectors)]
    for number, words in rows:
        if frequency and words[0] <= frequency[-1]:
            raise MeasureError(f"{path}:{number} does not rise in frequency")
        frequency.append(words[0])
        for column, index in zip(values, range(1, 3 * vectors, 3)):
            column.append(complex(words[index], words[index + 1]))
    if len(frequency) < 2:
        raise MeasureError(f"{path} holds fewer than two frequencies")
    return frequency, values


def loop_gain(driven, load, probe_current):
    """Loop gain at a node split into a driving side and a load side, by voltage and current injection.

    driven and load are the two sides' voltages with 1 V injected in series (load minus driven), and
    probe_current is the current through that series source from the driving side to the load side with
    its voltage at zero and 1 A injected into the driving side.
    """
    if driven == load:
        raise MeasureError("the voltage injection left both sides of the probe at one voltage")
    if probe_current == 0 or probe_current == 1:
        raise MeasureError("the current injection gave a probe current of exactly 0 or 1 A")
    voltage_ratio = -driven / load
    current_ratio = -(probe_current - 1) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def opened_loop_gain(returned, injected):
    """Loop gain of a loop broken at a high-impedance input: the returned voltage over the injected one,
    inverted so that negative feedback starts near 0 deg."""
    if injected == 0:
        raise MeasureError("the injected side of the break holds no test signal")
    return -returned / injected


def phase_margin(frequency, gain):
    """Smallest phase margin over every 0 dB crossing of a negative-feedback loop gain, and its frequency."""
    if len(frequency) != len(gain) or len(gain) < 2:
        raise MeasureError("a phase margin needs one loop gain for each of two or more frequencies")
    if abs(gain[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, below 1 at the first frequency")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the first frequency, so the loop is not negative feedback")
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    crossings = []
    for index in range(1, len(gain)):
        low, high = abs(gain[index - 1]), abs(gain[index])
        if (low - 1) * (high - 1) <= 0 and low != high:
            share = math.log(low) / (math.log(low) - math.log(high))
            at = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((180 + phase, at))
    if not crossings:
        raise MeasureError(f"the loop gain never falls to 1 up to {frequency[-1]:.3g} Hz")
    return min(crossings)


def margins(frequency, gain):
    """Worst margin over every 0 dB crossing, as read and with the loop gain raised by 6 dB (x2)."""
    margin, crossover = phase_margin(frequency, gain)
    margin_6db, crossover_6db = phase_margin(frequency, [2 * value for value in gain])
    return {"pm_deg": margin, "ugf_hz": crossover, "pm_6db_deg": margin_6db, "ugf_6db_hz": crossover_6db,
            "dc_gain_db": 20 * math.log10(abs(gain[0]))}


def probed_gain(folder, name):
    frequency, (driven, load) = read_ac(folder / f"{name}_voltage.dat", 2)
    frequency_current, (probe_current,) = read_ac(folder / f"{name}_current.dat", 1)
    if frequency_current != frequency:
        raise MeasureError("the two injections were run at different frequencies")
    return frequency, [loop_gain(*values) for values in zip(driven, load, probe_current)]


def opened_gain(folder, name):
    frequency, (returned, injected) = read_ac(folder / f"{name}.dat", 2)
    return frequency, [opened_loop_gain(*values) for values in zip(returned, injected)]


USAGE = """usage: python3 -m bench.loop NAME           reads NAME_voltage.dat and NAME_current.dat (split node)
       python3 -m bench.loop --opened NAME  reads NAME.dat, the returned and injected voltages (opened loop)"""


def main(argv):
    if len(argv) == 1 and not argv[0].startswith("-"):
        read, name = probed_gain, argv[0]
    elif len(argv) == 2 and argv[0] == "--opened":
        read, name = opened_gain, argv[1]
    else:
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = margins(*read(folder, name))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
