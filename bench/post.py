import math
import os
import sys
from pathlib import Path

from bench.flags import flagged_readings, flagged_samples
from bench.offmode import enable
from bench.measure import (DEGC_TOLERANCE, STATE_SECONDS, MeasureError, read_wrdata, sample, sample_times, settle_after,
                           settle_time)
from trim import SLOPE_V_PER_DEGC, reading_degc

SUPPLY_LEVELS = (2.7, 3.0, 3.3, 3.6)
ON_RISE = 5e-6
VREG_ON_MIN = 2.3
VREG_SETTLE_SHARE = 0.01
STATES_PER_LEVEL = 5
CHOP_EDGES = 4
SETTLE_DEGC = 0.1
NOISE_STEP_HZ = 1e3


def startup_readings(time, positive, negative, sample_valid, avg_valid):
    """Times and values of the four-state reading wherever avg_valid comes with a sample."""
    readings = flagged_readings(flagged_samples(time, positive, negative, sample_valid, avg_valid))
    return [at for at, _ in readings], [value for _, value in readings]


def startup(time, positive, negative, sample_valid, avg_valid, degc):
    """settle_us: when the four-state reading stays within 1 C of its final value, and how far that final
    reading lies from the run's temperature, untrimmed, so that a core that never started cannot pass."""
    times, readings = startup_readings(time, positive, negative, sample_valid, avg_valid)
    settled = settle_time(times, readings, DEGC_TOLERANCE * SLOPE_V_PER_DEGC)
    return {"settle_us": settled * 1e6, "final_mv": readings[-1] * 1e3,
            "final_error_degc": reading_degc(readings[-1]) - degc}


def supply(time, positive, negative, regulated, sample_valid, avg_valid):
    """line_mv and vreg_change_mv: spread over the supply levels of the reading flagged at the end of each
    level and of VREG at its four samples, in mV."""
    samples = flagged_samples(time, positive, negative, sample_valid, avg_valid)
    readings = dict(flagged_readings(samples))
    outputs, rails = [], []
    for level in range(len(SUPPLY_LEVELS)):
        end = (level + 1) * STATES_PER_LEVEL * STATE_SECONDS
        held = [index for index, (at, _, _) in enumerate(samples) if end - STATE_SECONDS < at <= end]
        if len(held) != 1 or samples[held[0]][0] not in readings:
            raise MeasureError(f"no flagged reading at the end of the {SUPPLY_LEVELS[level]} V level")
        last = held[0]
        outputs.append(readings[samples[last][0]])
        rails.append(sum(sample(time, regulated, at) for at, _, _ in samples[last - 3:last + 1]) / 4)
    return {"line_mv": (max(outputs) - min(outputs)) * 1e3, "vreg_change_mv": (max(rails) - min(rails)) * 1e3,
            **{f"out_{int(level * 10)}_mv": value * 1e3 for level, value in zip(SUPPLY_LEVELS, outputs)}}


def chopsettle(time, positive, gate, regulated):
    """settle_us: worst time over the four chop edges until VOUTP stays within 0.1 C of its value at the
    end of the state, with the peak excursions of VOUTP, VBP and VREG from their end-of-state values."""
    settles, peaks = [], {"voutp": [], "vbp": [], "vreg": []}
    for edge in range(1, CHOP_EDGES + 1):
        start = edge * STATE_SECONDS
        end = sample_times(1, first=edge + 1)[0]
        settled, peak = settle_after(time, positive, start, end, SETTLE_DEGC * SLOPE_V_PER_DEGC)
        settles.append(settled)
        peaks["voutp"].append(peak)
        peaks["vbp"].append(settle_after(time, gate, start, end, SETTLE_DEGC * SLOPE_V_PER_DEGC)[1])
        peaks["vreg"].append(settle_after(time, regulated, start, end, SETTLE_DEGC * SLOPE_V_PER_DEGC)[1])
    figures = {"settle_us": max(settles) * 1e6}
    figures.update({f"settle_edge{edge}_us": value * 1e6 for edge, value in enumerate(settles, 1)})
    figures.update({f"{name}_peak_mv": max(values, key=abs) * 1e3 for name, values in peaks.items()})
    return figures


def regoff(time, regulated, positive, negative):
    """How fast VREG and the CHOP 00 output settle after ON rises at ON_RISE: VREG within 1 % and
    VOUTP - VOUTN within 1 C of their values at the end of the run."""
    final = sample(time, regulated, time[-1])
    if final < VREG_ON_MIN:
        raise MeasureError(f"VREG is {final:.3f} V at the end of the run, so the regulator never came on")
    vreg_settled, _ = settle_after(time, regulated, ON_RISE, time[-1], VREG_SETTLE_SHARE * final)
    overshoot = max(value for at, value in zip(time, regulated) if at >= ON_RISE) - final
    output = [high - low for high, low in zip(positive, negative)]
    output_settled, _ = settle_after(time, output, ON_RISE, time[-1], DEGC_TOLERANCE * SLOPE_V_PER_DEGC)
    return {"on_vreg_us": vreg_settled * 1e6, "on_vreg_overshoot_mv": overshoot * 1e3,
            "on_output_us": output_settled * 1e6, "on_output_mv": output[-1] * 1e3}


def trim_outputs(text):
    """Output at every code, from the lines 'trim_out CODE VOLTS' of the runs' logs."""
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
    return outputs


def trim(text):
    """Step and range of the trim DAC from the lines 'trim_out CODE VOLTS' of the runs' logs."""
    outputs = trim_outputs(text)
    # A higher code sinks more bleed current, so every step lowers the output.
    steps = [outputs[code] - outputs[code + 1] for code in range(63)]
    return {"step_min_mv": min(steps) * 1e3, "step_max_mv": max(steps) * 1e3,
            "range_up_degc": (outputs[0] - outputs[32]) / SLOPE_V_PER_DEGC,
            "range_down_degc": (outputs[32] - outputs[63]) / SLOPE_V_PER_DEGC}


def average_gain(frequency, states=4):
    """Power gain of the mean of states samples taken STATE_SECONDS apart, for noise at frequency."""
    angle = math.pi * frequency * STATE_SECONDS
    if abs(math.sin(angle)) < 1e-12:
        return 1.0
    return (math.sin(states * angle) / (states * math.sin(angle))) ** 2


def noise(frequency, density):
    """Output noise held on the ADC's capacitors, for one sample and for the four-state reading.

    density is the output's noise in V/sqrt(Hz). The samples of one reading are STATE_SECONDS apart, so the
    reading's variance is the spectrum weighted by the power gain of their mean."""
    if frequency[0] <= 0:
        raise MeasureError("the noise spectrum starts at zero frequency")
    one, reading = 0.0, 0.0
    for low, high, low_value, high_value in zip(frequency, frequency[1:], density, density[1:]):
        # The gain of the mean has a null every 50 kHz, so each interval of the analysis is cut into
        # steps of NOISE_STEP_HZ at most, with the density taken as a power law across it.
        steps = max(1, math.ceil((high - low) / NOISE_STEP_HZ))
        power = math.log(high_value / low_value) / math.log(high / low) if low_value > 0 and high_value > 0 else None
        points = [low + (high - low) * index / steps for index in range(steps + 1)]
        values = [(low_value * (at / low) ** power if power is not None
                   else low_value + (high_value - low_value) * (at - low) / (high - low)) ** 2 for at in points]
        gains = [average_gain(at) for at in points]
        for index in range(steps):
            span = points[index + 1] - points[index]
            one += span * (values[index] + values[index + 1]) / 2
            reading += span * (values[index] * gains[index] + values[index + 1] * gains[index + 1]) / 2
    return {"sample_uv": math.sqrt(one) * 1e6, "reading_uv": math.sqrt(reading) * 1e6,
            "reading_mdegc": math.sqrt(reading) / SLOPE_V_PER_DEGC * 1e3}


BENCHES = {"startup": (startup, 4), "supply": (supply, 5), "chopsettle": (chopsettle, 3),
           "noise": (noise, 1), "regoff": (regoff, 3), "enable": (enable, 13)}


def run_temperature(bench):
    """The run's temperature for the benches that need it, from signoff's environment."""
    if bench not in ("startup", "enable"):
        return ()
    try:
        return (float(os.environ["SIGNOFF_TEMP"]),)
    except (KeyError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is {os.environ.get('SIGNOFF_TEMP')!r}, not a temperature") from None


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m bench.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    function, vectors = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, values = read_wrdata(folder / f"{argv[0]}.dat", vectors)
        figures = function(time, *values, *run_temperature(argv[0]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
