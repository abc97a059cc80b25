from pathlib import Path

import pytest

from bench import supply
from bench.measure import MeasureError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("fake_supply_ngspice.py")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_sweep_visits_every_state_at_every_level_once():
    points = supply.sweep_points()
    assert len(points) == 16
    assert {(level, chop1, chop0) for chop1, chop0, level in points} == {
        (level, chop1, chop0) for level in supply.SUPPLY_LEVELS for chop1 in (0, 1) for chop0 in (0, 1)}


def test_sweep_needs_one_fresh_start_after_the_first():
    # A step of one supply level or a CHOP0 rise is cheap, anything else starts afresh.
    fresh = 0
    for (chop1, chop0, level), (next_chop1, next_chop0, next_level) in zip(supply.sweep_points(), supply.sweep_points()[1:]):
        one_level = abs(abs(next_level - level) - 0.3) < 1e-9 and (chop1, chop0) == (next_chop1, next_chop0)
        chop0_rise = level == next_level and chop1 == next_chop1 and (chop0, next_chop0) == (0, 1)
        fresh += not (one_level or chop0_rise)
    assert fresh == 1


def test_deck_is_one_dc_sweep_of_operating_points():
    text = supply.deck("/h.spice", "/n.spice")
    assert ".param code=32" in text and "set num_threads=1" in text and ".option noopiter gminfactor=100" in text
    assert text.count("\ndc vstep 0 15 1\n") == 1 and "tran" not in text and "d_cosim" not in text
    assert "sequencer.spice" not in text and "option temp" not in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index("betrim_tb.spice")
    assert "Bsupply vdd_src 0 V = pwl(v(step), 0, 2.7, 1, 3, 2, 3.3, 3, 3.6, 4, 3.6, 5, 3.3," in text
    assert "Bchop0 chop0_src 0 V = {dvdd} * v(bit0)" in text and "v(xdut.xsensor.t5b)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_line_of_a_known_supply_in_both_orders(fake, capsys, order):
    # The output falls 1.2 mV and VREG rises 0.6 mV over the range, or the reverse.
    fake.setenv("FAKE_LEVELS", ",".join(str(order * value) for value in (0.6, 0.2, -0.2, -0.6)))
    fake.setenv("FAKE_VREG_LEVELS", ",".join(str(order * value) for value in (-0.3, -0.1, 0.1, 0.3)))
    assert supply.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["line_mv"] == pytest.approx(1.2, abs=1e-6)
    assert found["vreg_change_mv"] == pytest.approx(0.6, abs=1e-6)
    # The chop errors of +-30 and +-12 mV cancel in the four-state reading.
    assert found["out_27_mv"] == pytest.approx(536.0 + order * 0.6, abs=1e-6)
    assert found["out_30_mv"] == pytest.approx(536.0 + order * 0.2, abs=1e-6)
    assert found["out_33_mv"] == pytest.approx(536.0 - order * 0.2, abs=1e-6)
    assert found["out_36_mv"] == pytest.approx(536.0 - order * 0.6, abs=1e-6)


@pytest.mark.parametrize("levels, rails", [("0,1.5,-0.5,0.2", "0,0,0.9,-0.4"), ("0.2,-0.5,1.5,0", "-0.4,0.9,0,0")])
def test_spread_is_taken_between_any_two_levels(fake, capsys, levels, rails):
    fake.setenv("FAKE_LEVELS", levels)
    fake.setenv("FAKE_VREG_LEVELS", rails)
    assert supply.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["line_mv"] == pytest.approx(2.0, abs=1e-6)
    assert found["vreg_change_mv"] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("mode, message", [("error", "ngspice failed"), ("transient", "Transient op"),
                                           ("source", "source stepping"), ("nofile", "was not written"),
                                           ("nan", "not finite"), ("short", "no point for 11 at 2.7 V"),
                                           ("repeat", "repeats state 11 at 3.0 V"), ("level", "3.100000 V"),
                                           ("garbled", "not a row of numbers")])
def test_failed_simulation_fails(fake, capsys, mode, message):
    fake.setenv("FAKE_MODE", mode)
    assert supply.main() == 1
    assert message in capsys.readouterr().err


def test_unresolved_latch_fails_the_bench(fake, capsys):
    fake.setenv("FAKE_STUCK", "1 10 3.3")
    assert supply.main() == 1
    assert "c1 sits at 1.200 V in state 10 at 3.3 V" in capsys.readouterr().err


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a row of numbers"):
        supply.read_points(CASES / "supply_garbled.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        supply.read_points(tmp_path / "supply.dat")


def test_missing_simulator_fails(fake, capsys):
    fake.setenv("PATH", "/nonexistent")
    assert supply.main() == 1
    assert "cannot run ngspice" in capsys.readouterr().err


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert supply.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
