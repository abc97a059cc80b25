import math
from pathlib import Path

import pytest

from bench.measure import (MeasureError, four_state_means, one_point_errors, read_wrdata, sample, sample_times,
                           settle_time, slope, state_outputs, two_point_errors, worst)

CASES = Path(__file__).parent / "cases"


def test_read_wrdata_two_vectors():
    time, (positive, negative) = read_wrdata(CASES / "wrdata_two.dat", 2)
    assert time == [0.0, 1e-6, 2e-6]
    assert positive == [1.0, 1.5, 2.0]
    assert negative == [0.5, 0.5, 0.25]


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_one_point.dat",
                                  "wrdata_backwards.dat", "wrdata_nan.dat", "wrdata_missing.dat"])
def test_bad_wrdata_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


def test_sample_interpolates():
    assert sample([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    assert sample([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 0.25) == pytest.approx(2.5)


def test_sample_outside_run_fails():
    with pytest.raises(MeasureError):
        sample([0.0, 1.0], [0.0, 1.0], 1.5)


def test_sample_times_are_state_ends():
    assert sample_times(2) == pytest.approx([4.985e-6, 9.985e-6])
    assert sample_times(1, first=4) == pytest.approx([19.985e-6])


def test_state_outputs_difference_and_edges():
    # A ramp of 1 V/us on VOUTP and 0.5 V held on VOUTN, read at 4.985 and 9.985 us.
    time = [0.0, 20e-6]
    outputs = state_outputs(time, [0.0, 20.0], [0.5, 0.5], 2)
    assert outputs == pytest.approx([4.485, 9.485])


def test_four_state_means_slide():
    assert four_state_means([1.0, 2.0, 3.0, 6.0, 10.0]) == pytest.approx([3.0, 5.25])


def test_four_state_means_need_four():
    with pytest.raises(MeasureError):
        four_state_means([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        four_state_means([1.0, 2.0, math.nan, 3.0])


def test_settle_time_known_answer():
    times = [20, 25, 30, 35, 40, 45, 50]
    readings = [0.0, 0.5, 0.95, 1.02, 0.99, 1.0, 1.0]
    assert settle_time(times, readings, 0.1) == 30
    assert settle_time(times, readings, 0.015, held=3) == 40


def test_settle_time_late_excursion_counts():
    times = [20, 25, 30, 35, 40, 45, 50]
    readings = [1.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0]
    assert settle_time(times, readings, 0.1, held=3) == 40
    with pytest.raises(MeasureError):
        settle_time(times, readings, 0.1, held=4)


def test_settle_time_still_moving_fails():
    with pytest.raises(MeasureError):
        settle_time([1, 2, 3, 4, 5], [0.0, 1.0, 2.0, 3.0, 4.0], 0.1)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -1.5, 1.0]) == -1.5
    assert worst([1.0, -1.5, 0.5]) == -1.5
    assert worst([-0.2, 1.7, 0.3]) == 1.7
    assert worst([0.3, 1.7, -0.2]) == 1.7
    with pytest.raises(MeasureError):
        worst([])


def test_slope_known_line_and_sign():
    temperatures = [-20, 0, 37, 85]
    assert slope(temperatures, [8e-3 * (t + 30) for t in temperatures]) == pytest.approx(8e-3)
    assert slope(temperatures, [1 - 4e-3 * t for t in temperatures]) == pytest.approx(-4e-3)
    with pytest.raises(MeasureError):
        slope([37, 37], [0.5, 0.6])


def test_one_point_errors_known_offset():
    temperatures = [-20, 37, 85]
    outputs = [8e-3 * (t + 30) + 4e-3 for t in temperatures]
    assert one_point_errors(temperatures, outputs) == pytest.approx([0.5, 0.5, 0.5])


def test_two_point_removes_gain_and_offset():
    temperatures = [-20, 37, 85]
    outputs = [8.16e-3 * (t + 30) + 3e-3 for t in temperatures]
    assert two_point_errors(temperatures, outputs, 37, 85) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_two_point_leaves_bow():
    temperatures = [-20, 37, 85]
    outputs = [8e-3 * (-20 + 30) + 8e-3, 8e-3 * 67, 8e-3 * 115]
    errors = two_point_errors(temperatures, outputs, 37, 85)
    assert errors == pytest.approx([1.0, 0.0, 0.0], abs=1e-9)
    with pytest.raises(MeasureError):
        two_point_errors(temperatures, outputs, 37, 60)
