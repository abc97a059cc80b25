import shutil
from pathlib import Path

import pytest

from bench import sweep

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / "fake_ngspice.py", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_deck_holds_code_and_every_temperature():
    text = sweep.deck(40, (-20, 37, 85), "/h.spice", "/n.spice")
    assert ".param code=40" in text
    assert "foreach degc -20 37 85" in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index("sensor.spice")


def test_trimmed_sweep_of_a_known_line(fake, capsys):
    assert sweep.main() == 0
    found = figures(capsys.readouterr().out)
    # The part reads 2 mV high at code 32, so code 33 lands on the nominal line.
    assert found["trim_code"] == 33
    # Untrimmed at 37 C and code 32: 538 mV on average, and state 00 carries +30 mV of chop error.
    assert found["average_mv"] == pytest.approx(538.0, abs=1e-3)
    assert found["one_state_mv"] == pytest.approx(568.0, abs=1e-3)
    assert found["untrimmed_steps"] == pytest.approx(1.0, abs=1e-3)
    assert found["err_max_degc"] == pytest.approx(0.0, abs=1e-3)
    assert found["slope_mv_per_degc"] == pytest.approx(8.0, abs=1e-3)


def test_slope_error_shows_at_the_cold_end(fake, capsys):
    fake.setenv("FAKE_SLOPE", "0.0082")
    assert sweep.main() == 0
    found = figures(capsys.readouterr().out)
    # 2.5 % high: trimmed at 37 C, the reading at -20 C is 0.025 x 57 C low.
    assert found["slope_mv_per_degc"] == pytest.approx(8.2, abs=1e-3)
    assert found["err_worst_degc"] == pytest.approx(-1.425, abs=0.15)
    assert found["err_max_degc"] == pytest.approx(1.425, abs=0.15)
    assert found["err_two_point_degc"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("mode", ["error", "missing"])
def test_failed_simulation_fails(fake, capsys, mode):
    fake.setenv("FAKE_MODE", mode)
    assert sweep.main() == 1
    assert "error:" in capsys.readouterr().err


def test_fewer_temperatures(fake, capsys):
    fake.setenv("FAKE_SLOPE", "0.0078")
    assert sweep.main(["-20", "37", "85"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["slope_mv_per_degc"] == pytest.approx(7.8, abs=1e-3)
    assert found["err_worst_degc"] > 0


@pytest.mark.parametrize("argv", [["-20", "85"], ["37"], ["-20", "x", "85"]])
def test_bad_temperatures_fail(fake, argv):
    assert sweep.main(argv) == 2
