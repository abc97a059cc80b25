import math
import numbers

SLOPE_V_PER_DEGC = 8.0e-3
OFFSET_DEGC = 30.0
TRIM_DEGC = 37
LSB_V = 2.0e-3
STEP_DEGC = LSB_V / SLOPE_V_PER_DEGC
NOMINAL_CODE = 32
CODES = range(64)

# DIGITAL MODE
# D/Nc = Inet/Iref = (T + 95 C) / 240 C for the nominal die, since Iref x Rout is 1.92 V by design
# and Inet x Rout is the 8 mV/C output from -95 C.
DIGITAL_OFFSET_DEGC = 95.0
DIGITAL_SPAN_DEGC = 240.0
NC_MIN = 64
NC_MAX = 2 ** 16

# Near 37 C the nominal die's error curve changes by about 0.01 C per C, so a bath within 2 C of
# 37 C moves the trimmed error by 0.02 C at most, under a tenth of a step.
BATH_LIMIT_DEGC = 2.0

# Steps are rounded to this many decimals before the half-step decision, so that a reading given
# exactly half a step off in millivolts is not split by floating-point noise.
STEP_DECIMALS = 6


class TrimError(ValueError):
    """The reading cannot be trimmed."""


def nominal_output(degc):
    """VOUTP - VOUTN of an ideal part, in volts."""
    return SLOPE_V_PER_DEGC * (degc + OFFSET_DEGC)


def reading_degc(volts):
    """Temperature read from a four-state-averaged output with the nominal transfer."""
    return volts / SLOPE_V_PER_DEGC - OFFSET_DEGC


def nominal_count_ratio(degc):
    """D/Nc of an ideal part in the digital mode."""
    return (degc + DIGITAL_OFFSET_DEGC) / DIGITAL_SPAN_DEGC


def count_degc(count, nc):
    """Temperature read from a count of nc periods with the nominal transfer."""
    return DIGITAL_SPAN_DEGC * count / nc - DIGITAL_OFFSET_DEGC


def _number(value, what):
    if isinstance(value, bool):
        raise TrimError(f"the {what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"the {what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise TrimError(f"the {what} {value!r} is not a finite number")
    return number


def check_bath(bath_degc):
    """The bath temperature as a float, refused when it is too far from 37 C to trim against."""
    bath = _number(bath_degc, "bath temperature")
    if abs(bath - TRIM_DEGC) > BATH_LIMIT_DEGC:
        raise TrimError(f"the bath at {bath:g} C is more than {BATH_LIMIT_DEGC:g} C from {TRIM_DEGC} C")
    return bath


def _whole(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise TrimError(f"the {what} {value!r} is not a whole number from {low} to {high}")
    return int(value)


def _code(code_read, bath, error):
    """Code that moves a reading error (C, at the bath) back onto the nominal transfer."""
    steps = error / STEP_DEGC
    # Far-off readings are refused before rounding, because math.floor overflows on huge values.
    if not math.isfinite(steps) or abs(steps) > 2 * len(CODES):
        raise TrimError(f"the reading is {error:+.4g} C off at {bath:g} C, outside the trim range")
    code = code_read + math.floor(round(steps, STEP_DECIMALS) + 0.5)
    if code not in CODES:
        raise TrimError(f"the reading is {error:+.2f} C off at {bath:g} C, outside the trim range (code {code})")
    return code


def trim_code(reading, code_read=NOMINAL_CODE, bath_degc=TRIM_DEGC):
    """Code that brings a part to the nominal output at the bath temperature.

    reading is the four-state-averaged VOUTP - VOUTN in volts, taken in the bath (37 C nominal)
    with the part set to code_read. A higher code sinks more bleed current and lowers the output.
    A reading exactly half a step from the nominal output between two codes takes the higher one.
    """
    volts = _number(reading, "reading")
    code_read = _whole(code_read, "code", CODES[0], CODES[-1])
    bath = check_bath(bath_degc)
    try:
        return _code(code_read, bath, reading_degc(volts) - bath)
    except TrimError as error:
        raise TrimError(f"at {volts:.4g} V {error}") from None


def trim_count(count, nc, code_read=NOMINAL_CODE, bath_degc=TRIM_DEGC):
    """Digital-mode code that brings a part to the nominal count at the bath temperature.

    count is the number of ones in nc periods, read in the bath with the part set to code_read.
    A higher code sinks more bleed current and lowers the count, exactly as it lowers the analog
    output, and the digital mode keeps a code of its own.
    """
    nc = _whole(nc, "Nc", NC_MIN, NC_MAX)
    count = _whole(count, "count", 0, nc)
    code_read = _whole(code_read, "code", CODES[0], CODES[-1])
    bath = check_bath(bath_degc)
    try:
        return _code(code_read, bath, count_degc(count, nc) - bath)
    except TrimError as error:
        raise TrimError(f"at count {count} of {nc} {error}") from None
