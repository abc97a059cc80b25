from pathlib import Path

import pytest

from bench import off_current
from bench.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_known_answer():
    # 2 nA over the first half of the last 5 us and a ramp from 2 to 4 nA over the second.
    figures = off_current.measure(CASES / "off_current_known.dat")
    assert figures["off_na"] == pytest.approx(2.5)
    assert figures["off_drift_na"] == pytest.approx(1.0)
    assert figures["vreg_mv"] == pytest.approx(0.1)
    assert figures["outputs_mv"] == pytest.approx(-0.6)


def test_outputs_pick_the_larger_either_way():
    assert off_current.measure(CASES / "off_current_voutp_high.dat")["outputs_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("name", ["off_current_short.dat", "off_current_garbled.dat", "off_current_missing.dat"])
def test_bad_run_fails(name):
    with pytest.raises(MeasureError):
        off_current.measure(CASES / name)


@pytest.mark.parametrize("order", [(-20, 85), (85, -20)])
def test_summary_in_either_order(order):
    figures = {-20: {"off_na": 1.0, "off_drift_na": -0.4}, 85: {"off_na": 3.0, "off_drift_na": 0.1}}
    summary = off_current.summary({degc: figures[degc] for degc in order})
    assert summary == {"off_na_max": 3.0, "off_na_max_degc": 85, "off_drift_worst_na": -0.4}


def test_summary_of_nothing_fails():
    with pytest.raises(MeasureError):
        off_current.summary({})


def test_table_rows():
    text = off_current.table({-20: {"off_na": 1.25, "vreg_mv": 0.5}, 85: {"off_na": 3.0, "vreg_mv": 0.25}})
    assert text == "degc,off_na,vreg_mv\n-20,1.25,0.5\n85,3,0.25\n"


def test_deck_holds_the_temperature_and_length():
    text = off_current.deck(-20, "header.spice", "netlist.spice")
    assert "option temp=-20" in text
    assert "tran 50n 40u" in text
    assert "wrdata off_-20.dat idd" in text


def test_main_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert off_current.main() == 1
