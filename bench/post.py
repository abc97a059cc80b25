import math
import os
import sys
from pathlib import Path

from bench.digital import TRACES as DIGITAL_TRACES
from bench.digital import digital
from bench.flags import flagged_readings, flagged_samples
from bench.offmode import enable
from bench.measure import (DEGC_TOLERANCE, STATE_SECONDS, MeasureError, read_wrdata, sample_times, settle_after,
                           settle_time)
from trim import CODES as TRIM_CODES
from trim import NOMINAL_CODE, SLOPE_V_PER_DEGC, reading_degc

CHOP_EDGES = 4
SETTLE_DEGC = 0.1
NOISE_STEP_HZ = 1e3
RANGE_CODES = (0, 32, 63)
# The bleed deck stands for the whole circuit only while the two agree at code 32 within half a step.
BLOCK_AGREEMENT_V = 1.0e-3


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


def coded_outputs(text, tag, codes):
    """Output at each of codes, from the lines 'TAG CODE VOLTS' of the runs' logs."""
    outputs = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            code, volts = int(words[1]), float(words[2])
        except ValueError:
            raise MeasureError(f"the line {line!r} is not '{tag} CODE VOLTS'") from None
        if code in outputs or code not in codes or not math.isfinite(volts):
            raise MeasureError(f"the line {line!r} repeats a code, names a code outside the run or holds no number")
        outputs[code] = volts
    if len(outputs) != len(codes):
        raise MeasureError(f"the logs hold {len(outputs)} of the {len(codes)} codes of {tag}")
    return outputs


def trim_outputs(text):
    """Output of the bleed deck at every code, from its lines 'trim_out CODE VOLTS'."""
    return coded_outputs(text, "trim_out", TRIM_CODES)


def trim(text):
    """Steps of the trim DAC from the bleed deck's lines 'trim_out CODE VOLTS', and the range from the whole
    circuit's lines 'range_out CODE VOLTS' at codes 0, 32 and 63."""
    block = trim_outputs(text)
    circuit = coded_outputs(text, "range_out", RANGE_CODES)
    offset = block[NOMINAL_CODE] - circuit[NOMINAL_CODE]
    if abs(offset) > BLOCK_AGREEMENT_V:
        raise MeasureError(f"the bleed deck reads {offset * 1e3:+.3f} mV off the whole circuit at code {NOMINAL_CODE}, "
                           f"more than {BLOCK_AGREEMENT_V * 1e3:g} mV, so it does not stand for the circuit")
    # A higher code sinks more bleed current, so every step lowers the output.
    steps = [block[code] - block[code + 1] for code in range(len(TRIM_CODES) - 1)]
    low, high = RANGE_CODES[0], RANGE_CODES[-1]
    return {"step_min_mv": min(steps) * 1e3, "step_max_mv": max(steps) * 1e3,
            "range_up_degc": (circuit[low] - circuit[NOMINAL_CODE]) / SLOPE_V_PER_DEGC,
            "range_down_degc": (circuit[NOMINAL_CODE] - circuit[high]) / SLOPE_V_PER_DEGC,
            "bleed_range_up_degc": (block[low] - block[NOMINAL_CODE]) / SLOPE_V_PER_DEGC,
            "bleed_range_down_degc": (block[NOMINAL_CODE] - block[high]) / SLOPE_V_PER_DEGC,
            "bleed_offset_mv": offset * 1e3}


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


def digital_conversion(time, *values):
    """The digital bench's figures, from its traces and the run's temperature after them."""
    return digital(time, values[:-1], values[-1])


BENCHES = {"startup": (startup, 4), "chopsettle": (chopsettle, 3),
           "noise": (noise, 1), "enable": (enable, 13), "digital": (digital_conversion, DIGITAL_TRACES)}


def run_temperature(bench):
    """The run's temperature for the benches that need it, from signoff's environment."""
    if bench not in ("startup", "enable", "digital"):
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
