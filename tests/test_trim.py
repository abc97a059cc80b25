import math

import pytest

from trim import LSB_V, TrimError, nominal_output, reading_degc, trim_code


def test_nominal_transfer_points():
    assert nominal_output(-20) == pytest.approx(0.080)
    assert nominal_output(37) == pytest.approx(0.536)
    assert nominal_output(85) == pytest.approx(0.920)
    assert reading_degc(0.536) == pytest.approx(37.0)


def test_nominal_reading_keeps_code_32():
    assert trim_code(0.536) == 32


@pytest.mark.parametrize("offset_degc, code", [(1.0, 36), (-1.0, 28), (7.75, 63), (-8.0, 0), (0.3, 33), (-0.3, 31)])
def test_known_lines(offset_degc, code):
    # A part that reads high needs more bleed current, so a higher code.
    assert trim_code(nominal_output(37 + offset_degc)) == code


def test_step_is_one_lsb_not_two():
    assert trim_code(0.536 + LSB_V) == 33
    assert trim_code(0.536 + 2 * LSB_V) == 34


def test_reading_taken_at_another_code():
    assert trim_code(0.536 + 3 * LSB_V, code_read=40) == 43


def test_half_step_rounds_up():
    assert trim_code(0.536 + 0.5 * LSB_V + 1e-9) == 33
    assert trim_code(0.536 + 0.49 * LSB_V) == 32


@pytest.mark.parametrize("offset_degc", [8.2, -8.3, 40.0])
def test_outside_trim_range_fails(offset_degc):
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_code(nominal_output(37 + offset_degc))


@pytest.mark.parametrize("garbled", ["", "0.5x", None, "nan", math.inf, float("nan"), [0.5], True])
def test_garbled_reading_fails(garbled):
    with pytest.raises(TrimError):
        trim_code(garbled)


def test_string_reading_is_read():
    assert trim_code("0.538") == 33


def test_bad_code_read_fails():
    with pytest.raises(TrimError):
        trim_code(0.536, code_read=64)
