import math

SLOPE_V_PER_DEGC = 8.0e-3
OFFSET_DEGC = 30.0
TRIM_DEGC = 37
LSB_V = 2.0e-3
NOMINAL_CODE = 32
CODES = range(64)


class TrimError(ValueError):
    """The reading cannot be trimmed."""


def nominal_output(degc):
    """VOUTP - VOUTN of an ideal part, in volts."""
    return SLOPE_V_PER_DEGC * (degc + OFFSET_DEGC)


def reading_degc(volts):
    """Temperature read from a four-state-averaged output with the nominal transfer."""
    return volts / SLOPE_V_PER_DEGC - OFFSET_DEGC


def _number(reading):
    if isinstance(reading, bool):
        raise TrimError(f"the reading {reading!r} is not a number")
    try:
        value = float(reading)
    except (TypeError, ValueError):
        raise TrimError(f"the reading {reading!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"the reading {reading!r} is not a finite number")
    return value


def trim_code(reading, code_read=NOMINAL_CODE):
    """Code that brings a part to the nominal output at 37 C.

    reading is the four-state-averaged VOUTP - VOUTN in volts, taken at 37 C with the
    part set to code_read. A higher code sinks more bleed current and lowers the output.
    """
    volts = _number(reading)
    if code_read not in CODES:
        raise TrimError(f"the code {code_read!r} is not one of 0 to 63")
    steps = (volts - nominal_output(TRIM_DEGC)) / LSB_V
    code = code_read + math.floor(steps + 0.5)
    if code not in CODES:
        error = reading_degc(volts) - TRIM_DEGC
        raise TrimError(f"the reading {volts:.4f} V is {error:+.2f} C off at 37 C, outside the trim range (code {code})")
    return code
