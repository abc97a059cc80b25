import cmath
import math

import pytest

from bench import loop
from bench.measure import MeasureError

FREQUENCY = [10 ** (index / 40) for index in range(0, 9 * 40 + 1)]  # 1 Hz to 1 GHz


def amplifier(f, dc_gain=1000.0, first_pole=1e3, second_pole=1e6):
    return dc_gain / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))


def injections(f, driver_ohm, load_ohm):
    """The two probe runs of an inverting amplifier A behind driver_ohm, driving load_ohm, which it senses.

    The true loop gain is A x load / (load + driver).
    """
    a, r = amplifier(f), driver_ohm / load_ohm
    load = 1 / (1 + a + r)  # voltage injection: load minus driven = 1 V
    driven = load - 1
    node = 1 / (1 / load_ohm + (1 + a) / driver_ohm)  # current injection: 1 A into the driving side
    return driven, load, node / load_ohm


def analytic_margin(driver_ohm, load_ohm):
    """Phase margin of the true loop gain, by bisection on its magnitude."""
    def true_gain(f):
        return amplifier(f) * load_ohm / (load_ohm + driver_ohm)
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(true_gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(true_gain(low))), low


@pytest.mark.parametrize("driver_ohm, load_ohm", [(1e3, 1e6), (1e5, 1e5), (3e5, 1e5)])
def test_loop_gain_known_answer(driver_ohm, load_ohm):
    gain = [loop.loop_gain(*injections(f, driver_ohm, load_ohm)) for f in FREQUENCY]
    margin, crossover = loop.phase_margin(FREQUENCY, gain)
    expected_margin, expected_crossover = analytic_margin(driver_ohm, load_ohm)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)


def test_loop_gain_halves_with_an_equal_load():
    # Equal driver and load resistance halve the amplifier's gain; the voltage ratio alone would not.
    f = 1.0
    gain = loop.loop_gain(*injections(f, 1e5, 1e5))
    assert abs(gain) == pytest.approx(abs(amplifier(f)) / 2, rel=1e-6)
    driven, load, current = injections(f, 1e5, 1e5)
    assert abs(-driven / load) == pytest.approx(abs(amplifier(f)) + 1, rel=1e-6)


def test_swapped_sides_are_not_negative_feedback():
    driven, load, current = zip(*(injections(f, 1e3, 1e6) for f in FREQUENCY))
    gain = [loop.loop_gain(*values) for values in zip(load, driven, current)]
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCY, gain)


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worst_crossing_in_both_orders(order):
    # Two 0 dB crossings, one with 40 deg of margin and one with 70 deg, in either order.
    margins = (40.0, 70.0)[::order]
    gain = [polar(10, -10), polar(1 / 1.5, margins[0] - 180), polar(1.5, margins[0] - 180),
            polar(1.5, margins[1] - 180), polar(1 / 1.5, margins[1] - 180), polar(0.1, -200)]
    frequency = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    margin, crossover = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(40.0)
    assert crossover == pytest.approx(math.sqrt(frequency[1] * frequency[2]) if order == 1
                                      else math.sqrt(frequency[3] * frequency[4]))


def test_phase_unwraps_past_minus_180():
    # A margin of -20 deg must not read as +340 or +160.
    gain = [polar(10, -10), polar(4, -120), polar(2, -190), polar(0.5, -210), polar(0.1, -260)]
    margin, _ = loop.phase_margin([1e3, 1e4, 1e5, 1e6, 1e7], gain)
    assert margin == pytest.approx(-20.0)


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin([1, 10, 100], [10, 5, 2])


def test_loop_below_one_at_the_start_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin([1, 10, 100], [0.5, 0.2, 0.1])


def write_runs(folder, name, rows_voltage, rows_current):
    (folder / f"{name}_voltage.dat").write_text("".join(f"{row}\n" for row in rows_voltage))
    (folder / f"{name}_current.dat").write_text("".join(f"{row}\n" for row in rows_current))


def rows(driver_ohm, load_ohm):
    voltage, current = [], []
    for f in FREQUENCY:
        driven, load, probe = injections(f, driver_ohm, load_ohm)
        voltage.append(f"{f:.12e} {driven.real:.12e} {driven.imag:.12e} {f:.12e} {load.real:.12e} {load.imag:.12e}")
        current.append(f"{f:.12e} {probe.real:.12e} {probe.imag:.12e}")
    return voltage, current


def test_main_prints_the_margin(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, "coreloop", *rows(1e5, 1e5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["coreloop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(analytic_margin(1e5, 1e5)[0], abs=0.05)
    assert float(printed["dc_gain_db"]) == pytest.approx(20 * math.log10(500), abs=0.01)


@pytest.mark.parametrize("garble", ["missing", "text", "columns", "falling", "frequencies"])
def test_main_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, garble):
    voltage, current = rows(1e5, 1e5)
    if garble == "text":
        voltage[5] = "frequency real imaginary"
    elif garble == "columns":
        current[5] = current[5] + " 0.0"
    elif garble == "falling":
        voltage[5], voltage[6] = voltage[6], voltage[5]
    elif garble == "frequencies":
        current = current[:-1]
    write_runs(tmp_path, "coreloop", voltage, current)
    if garble == "missing":
        (tmp_path / "coreloop_current.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["coreloop"]) == 1
    assert "error:" in capsys.readouterr().err
