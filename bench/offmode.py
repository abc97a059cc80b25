from bench.flags import flagged_readings, flagged_samples
from bench.measure import DEGC_TOLERANCE, STATE_SECONDS, MeasureError, sample, settle_time
from trim import SLOPE_V_PER_DEGC, reading_degc

OFF_WINDOW_SECONDS = 5e-6
DVDD_UP_WINDOW_SECONDS = 2e-6
# Edges are found at half their level, and DVDD takes 1 us to rise or fall.
GUARD_SECONDS = 1e-6
# EN is driven from DVDD, so both cross half their level within a few ns of each other.
EDGE_TOLERANCE_SECONDS = 0.1e-6
EN_ABOVE_DVDD_V = 0.01


def crossings(time, values, threshold):
    """Times at which values cross threshold, by linear interpolation, as (time, rising)."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs one value for each of two or more time points")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < threshold) != (after < threshold):
            share = (threshold - before) / (after - before)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), after > before))
    return found


def pulse(time, values, name):
    """Rising and falling time of a signal that goes high exactly once, at half its highest level."""
    edges = crossings(time, values, max(values) / 2)
    if [rising for _, rising in edges] != [True, False]:
        raise MeasureError(f"{name} does not rise once and then fall once ({len(edges)} crossings)")
    return edges[0][0], edges[1][0]


def window_mean(time, values, start, end):
    """Time average of values from start to end, trapezoidal, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"no waveform from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    points = [(start, sample(time, values, start))]
    points += [(at, value) for at, value in zip(time, values) if start < at < end]
    points.append((end, sample(time, values, end)))
    area = sum((next_at - at) * (value + next_value) / 2
               for (at, value), (next_at, next_value) in zip(points, points[1:]))
    return area / (end - start)


def current_figures(time, supply, start, end, name):
    """Mean supply current over a window in nA, and how far its second half lies above its first."""
    middle = (start + end) / 2
    return {f"{name}_na": window_mean(time, supply, start, end) * 1e9,
            f"{name}_drift_na": (window_mean(time, supply, middle, end) - window_mean(time, supply, start, middle)) * 1e9}


def enable(time, positive, negative, sample_valid, avg_valid, logic_supply, enable_pin, supply, regulated,
           voutp, voutn, stage, pulldown_p, pulldown_n, degc):
    """Off currents, the wake from EN rising to the settled four-state reading, and the turn-off when DVDD
    falls with EN high. supply is the current drawn from VDD, stage the EN input's pull-down current and
    pulldown_p and pulldown_n the currents of the outputs' off-mode pull-downs."""
    dvdd_rise, dvdd_fall = pulse(time, logic_supply, "DVDD")
    en_rise, en_fall = pulse(time, enable_pin, "EN")
    if not dvdd_rise < en_rise < dvdd_fall:
        raise MeasureError(f"EN rises at {en_rise * 1e6:.3f} us, outside DVDD's {dvdd_rise * 1e6:.3f} to "
                           f"{dvdd_fall * 1e6:.3f} us")
    if abs(en_fall - dvdd_fall) > EDGE_TOLERANCE_SECONDS:
        raise MeasureError(f"EN falls at {en_fall * 1e6:.3f} us, not with DVDD at {dvdd_fall * 1e6:.3f} us")
    above = max(pin - rail for pin, rail in zip(enable_pin, logic_supply))
    if above > EN_ABOVE_DVDD_V:
        raise MeasureError(f"EN rises {above * 1e3:.1f} mV above DVDD, which no driver on DVDD can do")

    off_end = dvdd_rise - GUARD_SECONDS
    up_start, up_end = en_rise - DVDD_UP_WINDOW_SECONDS, en_rise - GUARD_SECONDS
    on_start, on_end = dvdd_fall - STATE_SECONDS, dvdd_fall - GUARD_SECONDS
    gone_start, gone_end = time[-1] - OFF_WINDOW_SECONDS, time[-1]
    if up_start <= dvdd_rise + GUARD_SECONDS or on_start <= en_rise or gone_start <= dvdd_fall:
        raise MeasureError("the run leaves too little time between its edges for the windows")
    supply_on = window_mean(time, supply, on_start, on_end)
    if supply_on <= 0:
        raise MeasureError(f"the macro draws {supply_on * 1e6:.3f} uA from VDD while on, so the current's sign is wrong")

    times, readings = [], []
    for at, reading in flagged_readings(flagged_samples(time, positive, negative, sample_valid, avg_valid)):
        if not en_rise < at < dvdd_fall:
            raise MeasureError(f"a reading at {at * 1e6:.3f} us lies outside the time EN and DVDD are up")
        times.append(at)
        readings.append(reading)
    settled = settle_time(times, readings, DEGC_TOLERANCE * SLOPE_V_PER_DEGC)

    figures = current_figures(time, supply, off_end - OFF_WINDOW_SECONDS, off_end, "off")
    figures["dvdd_up_na"] = window_mean(time, supply, up_start, up_end) * 1e9
    figures.update(current_figures(time, supply, gone_start, gone_end, "dvdd_off"))
    figures.update({
        "wake_us": (settled - en_rise) * 1e6,
        "final_mv": readings[-1] * 1e3,
        "final_error_degc": reading_degc(readings[-1]) - degc,
        "readings": len(readings),
        "idd_on_ua": supply_on * 1e6,
        "en_stage_na": window_mean(time, stage, on_start, on_end) * 1e9,
        "pulldown_on_na": max(window_mean(time, pulldown_p, on_start, on_end),
                              window_mean(time, pulldown_n, on_start, on_end), key=abs) * 1e9,
        "vreg_off_mv": sample(time, regulated, off_end) * 1e3,
        "vreg_dvdd_up_mv": sample(time, regulated, up_end) * 1e3,
        "vreg_dvdd_off_mv": regulated[-1] * 1e3,
        "outputs_dvdd_off_mv": max(voutp[-1], voutn[-1], key=abs) * 1e3,
    })
    return figures
