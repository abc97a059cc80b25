import cmath
import math
from pathlib import Path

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


# OPENED LOOP
# The regulator and bleed benches break the loop at a gate and write the returned and injected voltages.

def integrator_with_pole(f, pole=1e6):
    # Poles at 1 Hz and 1 MHz, unity gain at the second, where the phase is -135 deg: 45 deg of margin.
    return math.sqrt(2) * pole / ((1 + 1j * f) * (1 + 1j * f / pole))


def write_opened(folder, name, gain, frequency=FREQUENCY):
    # The injected side carries 1 V, and the returned side is inverted by the negative feedback.
    lines = [f"{f:.12e} {-g.real:.12e} {-g.imag:.12e} {f:.12e} 1.0 0.0\n" for f, g in zip(frequency, gain)]
    (folder / f"{name}.dat").write_text("".join(lines))


def run_opened(folder, monkeypatch, capsys, name="regloop"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = loop.main(["--opened", name])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {key: float(value) for key, value in printed.items()}, captured.err


def test_opened_loop_known_margin(tmp_path, monkeypatch, capsys):
    write_opened(tmp_path, "regloop", [integrator_with_pole(f) for f in FREQUENCY])
    status, printed, _ = run_opened(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert printed["pm_deg"] == pytest.approx(45.0, abs=0.1)
    assert printed["ugf_hz"] == pytest.approx(1e6, rel=0.01)
    # Twice the gain crosses at 1.540 x the pole: 90 - atan(1.540) = 33.0 deg.
    ratio = math.sqrt((math.sqrt(33) - 1) / 2)
    assert printed["pm_6db_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.1)
    assert printed["ugf_6db_hz"] == pytest.approx(ratio * 1e6, rel=0.01)


def test_opened_loop_with_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    write_opened(tmp_path, "regloop", [-integrator_with_pole(f) for f in FREQUENCY])
    status, _, error = run_opened(tmp_path, monkeypatch, capsys)
    assert status == 1 and "negative feedback" in error


def plateau_gain(f, scale=1.0):
    # Dominant pole at 100 Hz, a zero at 1.4 MHz that levels the gain off at 0.714 (-2.9 dB), three poles at 20 MHz.
    return scale * 1e4 * (1 + 1j * f / 1.4e6) / ((1 + 1j * f / 100) * (1 + 1j * f / 2e7) ** 3)


def crossings_by_bisection(gain, low=1.0, high=1e9, steps=4000):
    """Phase margin at every crossing of |gain| = 1, found on a fine grid and bisected."""
    grid = [low * (high / low) ** (index / steps) for index in range(steps + 1)]
    found = []
    for left, right in zip(grid, grid[1:]):
        if (abs(gain(left)) - 1) * (abs(gain(right)) - 1) < 0:
            for _ in range(100):
                middle = math.sqrt(left * right)
                if (abs(gain(left)) - 1) * (abs(gain(middle)) - 1) <= 0:
                    right = middle
                else:
                    left = middle
            found.append((180 + math.degrees(cmath.phase(gain(left))), left))
    return found


def test_plateau_below_0db_crosses_again_only_with_6db_more(tmp_path, monkeypatch, capsys):
    write_opened(tmp_path, "regloop", [plateau_gain(f) for f in FREQUENCY])
    status, printed, _ = run_opened(tmp_path, monkeypatch, capsys)
    assert status == 0

    nominal = crossings_by_bisection(plateau_gain)
    raised = crossings_by_bisection(lambda f: plateau_gain(f, 2.0))
    assert len(nominal) == 1 and nominal[0][1] < 2e6
    assert len(raised) == 1 and raised[0][1] > 5 * nominal[0][1]
    assert printed["pm_deg"] == pytest.approx(nominal[0][0], abs=0.2)
    assert printed["pm_6db_deg"] == pytest.approx(raised[0][0], abs=0.2)
    assert printed["ugf_6db_hz"] == pytest.approx(raised[0][1], rel=0.02)
    assert printed["pm_deg"] - printed["pm_6db_deg"] > 30


@pytest.mark.parametrize("order", [1, -1])
def test_raised_loop_takes_the_worst_of_three_crossings_in_both_orders(order):
    # The loop as read crosses once (150 deg). Raised by 6 dB it crosses three times, with 40, 60 and 70 deg.
    first, last = (40.0, 70.0)[::order]
    gain = [polar(10, -30), polar(0.8, -30), polar(0.8, first - 180), polar(0.4, first - 180),
            polar(0.4, -120), polar(0.8, -120), polar(0.8, last - 180), polar(0.1, last - 180)]
    frequency = [10.0 ** exponent for exponent in range(2, 10)]
    figures = loop.margins(frequency, gain)
    assert figures["pm_deg"] == pytest.approx(150.0)
    assert figures["pm_6db_deg"] == pytest.approx(40.0)
    # Log-interpolated between the points either side: 1.6 falling to 0.8, or 1.6 falling to 0.2.
    expected = 10 ** (4 + math.log(1.6) / math.log(2)) if order == 1 else 10 ** (8 + math.log(1.6) / math.log(8))
    assert figures["ugf_6db_hz"] == pytest.approx(expected)


@pytest.mark.parametrize("garble", ["missing", "text", "columns", "falling", "no_signal", "never_crosses_raised"])
def test_opened_loop_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, garble):
    gain = [integrator_with_pole(f) for f in FREQUENCY]
    if garble == "never_crosses_raised":
        # Falls to 0.6 at 1 GHz: a crossing as read, none with 6 dB more.
        gain = [max(0.6, 1e4 / f) + 0j for f in FREQUENCY]
    write_opened(tmp_path, "regloop", gain)
    path = tmp_path / "regloop.dat"
    lines = path.read_text().splitlines()
    if garble == "missing":
        path.unlink()
    elif garble == "text":
        lines[10] = "frequency v(fbo) v(fbi)"
    elif garble == "columns":
        lines[10] += " 0.0"
    elif garble == "falling":
        lines[10], lines[11] = lines[11], lines[10]
    elif garble == "no_signal":
        words = lines[10].split()
        lines[10] = " ".join(words[:4] + ["0.0", "0.0"])
    if garble != "missing":
        path.write_text("\n".join(lines) + "\n")
    status, printed, error = run_opened(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "error:" in error and "pm_deg" not in printed


def test_opened_loop_usage():
    assert loop.main(["--opened"]) == 2
    assert loop.main(["--split", "regloop"]) == 2


def test_recorded_plateau_run(monkeypatch, capsys):
    # Every fourth frequency of the unmended regulator's run at fast_hot with rsil at 7.98 ohm/sq: the loop
    # gain levels off 0.2 to 0.5 dB above 0 dB from 8 to 20 MHz, so the crossing that counts is the last one.
    status, printed, _ = run_opened(Path(__file__).parent / "cases", monkeypatch, capsys, "regloop_rsil_high")
    assert status == 0
    assert printed["ugf_hz"] == pytest.approx(2.08e7, rel=0.02)
    assert printed["pm_deg"] == pytest.approx(87.1, abs=0.5)
    assert printed["pm_6db_deg"] == pytest.approx(30.9, abs=0.5)
    assert printed["dc_gain_db"] == pytest.approx(76.2, abs=0.1)
