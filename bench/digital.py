import math

from bench.measure import MeasureError, sample, worst
from bench.seq import edges
from trim import count_degc

CLOCK_SECONDS = 1e-6
COUNT_BITS = 17
# The test setting: Nc = 64, 16 periods a chop state
PERIODS = 64
STATE_PERIODS = 16
# A chop edge's charge is what flows into the integrator within this time of the edge beyond the new
# state's own current, which is taken from the rest of the state.
EDGE_SECONDS = 4e-6
STATE_END_SECONDS = 15e-6
# SDRST, SDCLK, CHOP0, CHOP1, done, the count bits, Inet and Iref, as the deck writes them
TRACES = 5 + COUNT_BITS + 2


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold in one direction."""
    return [at for at, up in edges(time, values, threshold) if up == rising]


def integral(time, values, start, end):
    """Trapezoidal integral of values from start to end, with the ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"no waveform from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    points = [(start, sample(time, values, start))]
    points += [(at, value) for at, value in zip(time, values) if start < at < end]
    points.append((end, sample(time, values, end)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def conversion_window(time, sdrst, sdclk, threshold, periods=PERIODS):
    """Start and end of the conversion: SDRST falling, and the last of exactly periods SDCLK rising edges
    that follow it before SDRST rises again."""
    falls = crossings(time, sdrst, threshold, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"SDRST falls {len(falls)} times, not once")
    start = falls[0]
    rises = [at for at in crossings(time, sdrst, threshold, rising=True) if at > start]
    end_of_run = rises[0] if rises else time[-1]
    edges = [at for at in crossings(time, sdclk, threshold, rising=True) if start < at <= end_of_run]
    if len(edges) != periods:
        raise MeasureError(f"{len(edges)} SDCLK edges while SDRST is low, not {periods}")
    if abs(edges[-1] - start - periods * CLOCK_SECONDS) > 0.05 * CLOCK_SECONDS:
        raise MeasureError(f"the conversion runs {(edges[-1] - start) * 1e6:.3f} us, not {periods} periods")
    return start, edges[-1]


def final_count(bits):
    """The count held by the bit traces (top bit first) at the end of the run."""
    if len(bits) != COUNT_BITS:
        raise MeasureError(f"{len(bits)} count bits, not {COUNT_BITS}")
    count = 0
    for trace in bits:
        level = trace[-1]
        if not (abs(level) < 0.1 or abs(level - 1) < 0.1):
            raise MeasureError(f"a count bit ends at {level:.3f}, not at 0 or 1")
        count = 2 * count + round(level)
    return count


def chop_charges(time, current, chop_edges, end, reference):
    """Charge of each chop edge inside the conversion, in counts of reference x one period."""
    charges = []
    for edge in chop_edges:
        if edge + STATE_END_SECONDS > end + 0.5 * CLOCK_SECONDS:
            continue
        steady = integral(time, current, edge + EDGE_SECONDS, edge + STATE_END_SECONDS)
        steady /= STATE_END_SECONDS - EDGE_SECONDS
        excess = integral(time, current, edge, edge + EDGE_SECONDS) - steady * EDGE_SECONDS
        charges.append(excess / (reference * CLOCK_SECONDS))
    if not charges:
        raise MeasureError("no chop edge inside the conversion")
    return charges


def digital(time, traces, degc, dvdd=1.2):
    """count_error against Nc x Inet/Iref of the same run, reading_error_c by the nominal transfer, and the
    worst chop edge's charge in counts."""
    if len(traces) != TRACES:
        raise MeasureError(f"{len(traces)} traces, not {TRACES}")
    sdrst, sdclk, chop0, chop1, done, *rest = traces
    bits, current, reference = rest[:COUNT_BITS], rest[COUNT_BITS], rest[COUNT_BITS + 1]
    threshold = dvdd / 2
    start, end = conversion_window(time, sdrst, sdclk, threshold)
    if len(crossings(time, done, 0.5, rising=True)) != 1:
        raise MeasureError("done does not rise exactly once")
    count = final_count(bits)
    inet = integral(time, current, start, end) / (end - start)
    iref = integral(time, reference, start, end) / (end - start)
    if not iref > 0 or not math.isfinite(inet):
        raise MeasureError(f"Iref averages {iref:.4g} A over the conversion")
    edges = sorted(at for trace in (chop0, chop1) for rising in (True, False)
                   for at in crossings(time, trace, threshold, rising) if start < at < end - CLOCK_SECONDS / 2)
    if len(edges) != PERIODS // STATE_PERIODS - 1:
        raise MeasureError(f"{len(edges)} chop edges inside the conversion, not {PERIODS // STATE_PERIODS - 1}")
    charges = chop_charges(time, current, edges, end, iref)
    return {"count": count,
            "expected_count": PERIODS * inet / iref,
            "count_error": count - PERIODS * inet / iref,
            "reading_error_c": count_degc(count, PERIODS) - degc,
            "chop_charge_counts": worst(charges),
            "inet_ua": inet * 1e6,
            "iref_ua": iref * 1e6}

