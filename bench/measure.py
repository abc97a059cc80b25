import math
from pathlib import Path

from trim import reading_degc

STATE_SECONDS = 5e-6
SAMPLE_BEFORE_EDGE = 15e-9
DEGC_TOLERANCE = 1.0


class MeasureError(ValueError):
    """A waveform or a list of readings that cannot give a figure."""


def read_rows(path, width, group, shape):
    """Rows of numbers from an ngspice wrdata file, each holding width numbers in groups of group that
    share their first number (the scale). shape names the groups for the error message."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a row of numbers") from None
        if len(words) != width or any(word != words[0] for word in words[::group]):
            raise MeasureError(f"{path}:{number} does not hold {width // group} {shape}")
        if not all(map(math.isfinite, words)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        rows.append((number, words))
    return path, rows


def read_wrdata(path, vectors):
    """Time and one list of values for each vector, from an ngspice wrdata file."""
    path, rows = read_rows(path, 2 * vectors, 2, "time and value pairs")
    time, values = [], [[] for _ in range(vectors)]
    for number, words in rows:
        if time and words[0] < time[-1]:
            raise MeasureError(f"{path}:{number} goes back in time")
        time.append(words[0])
        for column, value in zip(values, words[1::2]):
            column.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    return time, values


def sample(time, values, at):
    """values at the time at, by linear interpolation."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"no waveform at {at * 1e6:.3f} us (the run covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def sample_times(states, first=1):
    """Sampling instants at the end of each chop state, states first to first + states - 1."""
    return [(first + index) * STATE_SECONDS - SAMPLE_BEFORE_EDGE for index in range(states)]


def state_outputs(time, positive, negative, states, first=1):
    """VOUTP - VOUTN held on the ADC's capacitors at the end of each state."""
    return [sample(time, positive, at) - sample(time, negative, at) for at in sample_times(states, first)]


def four_state_means(outputs):
    """The reading after each state once four are held: the mean of the four most recent."""
    if len(outputs) < 4:
        raise MeasureError(f"{len(outputs)} states give no four-state reading")
    if not all(map(math.isfinite, outputs)):
        raise MeasureError("a state output is not finite")
    return [sum(outputs[index - 3:index + 1]) / 4 for index in range(3, len(outputs))]


def settle_time(times, readings, tolerance, held=4):
    """First time from which every reading stays within tolerance of the last one."""
    if len(times) != len(readings) or not readings:
        raise MeasureError("settle_time needs one time for each reading")
    final, first = readings[-1], len(readings) - 1
    while first > 0 and abs(readings[first - 1] - final) <= tolerance:
        first -= 1
    if len(readings) - first < held:
        raise MeasureError(f"only the last {len(readings) - first} readings had settled when the run ended")
    return times[first]


def settle_after(time, values, start, end, tolerance):
    """Time after start from which values stay within tolerance of their value at end.

    Also gives the peak excursion from that final value over the same window, with its sign.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"no waveform from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    final = sample(time, values, end)
    window = [(start, sample(time, values, start))]
    window += [(at, value) for at, value in zip(time, values) if start < at < end]
    window.append((end, final))
    peak = max((value - final for _, value in window), key=abs)
    settled = start
    for (at, value), (next_at, next_value) in zip(reversed(window[:-1]), reversed(window[1:])):
        if abs(value - final) > tolerance:
            # Crossing of the tolerance band between the last point outside it and the next one.
            outside, inside = abs(value - final), abs(next_value - final)
            share = (outside - tolerance) / (outside - inside) if outside != inside else 1.0
            settled = at + share * (next_at - at)
            break
    return settled - start, peak


def worst(values):
    """The value furthest from zero, with its sign."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)


def slope(temperatures, outputs):
    """Least-squares slope of the output over temperature, in the output's unit per degree."""
    if len(temperatures) != len(outputs) or len(set(temperatures)) < 2:
        raise MeasureError("a slope needs two or more temperatures, one output each")
    count = len(temperatures)
    mean_t, mean_v = sum(temperatures) / count, sum(outputs) / count
    spread = sum((t - mean_t) ** 2 for t in temperatures)
    return sum((t - mean_t) * (v - mean_v) for t, v in zip(temperatures, outputs)) / spread


def one_point_errors(temperatures, outputs):
    """Reading minus true temperature, in degrees, with the nominal transfer."""
    return [reading_degc(volts) - degc for degc, volts in zip(temperatures, outputs)]


def two_point_errors(temperatures, outputs, low, high):
    """Error after a two-point calibration of the readings at the temperatures low and high."""
    table = dict(zip(temperatures, outputs))
    if low not in table or high not in table or low == high:
        raise MeasureError(f"a two-point trim needs readings at {low} and {high} C")
    gain = (high - low) / (table[high] - table[low])
    return [low + (volts - table[low]) * gain - degc for degc, volts in zip(temperatures, outputs)]
