from fractions import Fraction
from pathlib import Path

import pytest

from bench import iref
from bench.measure import MeasureError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("fake_iref_ngspice.py")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_design_ratio_follows_the_unit_counts():
    # 4/16 x 37/3 over 2 x (1 + 33/624)
    assert iref.DESIGN_RATIO == Fraction(962, 657)


def test_core_deck_prints_the_copy_into_ibl():
    text = iref.core_deck("/h.spice", "/n.spice")
    assert "vbnc core_out ibl ptat_core" in text and "Vibl ibl 0 0.73" in text
    # VOUTP at its 37 C value, 20/93 of 2.4 V plus 536 mV
    assert "Vcore core_out 0 1.052129" in text and "Rreg vreg_src vreg 20" in text
    assert 'echo "ibl $&copy"' in text and "bleed" not in text


def test_bleed_deck_holds_one_bleed_at_each_code():
    text = iref.bleed_deck("/h.spice", "/n.spice", 4.8241e-6)
    assert "dc viref 0.6 1.6 0.1" in text and "Viref iref 0 1.0" in text and "ptat_core" not in text
    assert ("Xbleed32 vreg32 0 ibl32 " + "0 vreg32_src " * 5 + "vreg32_src 0 voutp32 r0top32 r0top32 iref32 bleed") in text
    assert ("Xbleed0 vreg0 0 ibl0 " + "0 vreg0_src " * 6 + "voutp0") in text
    assert ("Xbleed63 vreg63 0 ibl63 " + "vreg63_src 0 " * 6 + "voutp63") in text
    for code in (0, 32, 63):
        assert f"Ibl{code} 0 ibl{code} 4.824100e-06" in text and f"Vvoutp{code} voutp{code} 0 1.052129" in text
        assert f"Rreg{code} vreg{code}_src vreg{code} 20" in text and f"Vsense{code} iref iref{code} 0" in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index("Xbleed0")


@pytest.mark.parametrize("text", ["", "ibl 4.8e-06\nibl 4.8e-06", "ibl 4.8x-06", "ibl 2e-4", "ibl -4.8e-06"])
def test_bad_core_copy_fails(text):
    with pytest.raises(iref.IrefError):
        iref.core_copy(text)


def test_core_copy():
    assert iref.core_copy("Note: x\nibl 4.82410e-06\n") == pytest.approx(4.8241e-6)


def test_known_currents(fake, capsys):
    fake.setenv("FAKE_IREF", "7.7e-6")
    fake.setenv("FAKE_RATIO", str(1.5))
    fake.setenv("FAKE_CODE_PCT", "0.02")
    assert iref.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["iref_code_pct"] == pytest.approx(0.02, rel=1e-4)
    assert found["iref_ratio_pct"] == pytest.approx(100 * (1.5 * 657 / 962 - 1), rel=1e-4)
    assert found["iref_ratio_pct"] == pytest.approx(2.443, abs=1e-3)
    assert found["iref_ua"] == pytest.approx(7.7, rel=1e-6)
    assert found["ibleed_ua"] == pytest.approx(7.7 / 1.5, rel=1e-6)
    assert found["iref_flat_pct"] == pytest.approx(0.01, rel=1e-4)
    assert found["iref_swing_pct"] == pytest.approx(0.015, rel=1e-4)
    assert found["ibl_ua"] == pytest.approx(4.8241, rel=1e-6)


def test_code_and_ratio_keep_their_sign(fake, capsys):
    fake.setenv("FAKE_CODE_PCT", "-0.03")
    fake.setenv("FAKE_RATIO", "1.4")
    assert iref.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["iref_code_pct"] == pytest.approx(-0.03, rel=1e-4)
    assert found["iref_ratio_pct"] == pytest.approx(100 * (1.4 * 657 / 962 - 1), rel=1e-4)
    assert found["iref_ratio_pct"] < -4


@pytest.mark.parametrize("middle, end, flat, swing", [("0.02", "-0.04", -0.04, -0.06), ("-0.04", "0.02", -0.04, -0.06),
                                                        ("0.05", "-0.01", 0.05, 0.075)])
def test_flatness_takes_the_worst_code(fake, capsys, middle, end, flat, swing):
    fake.setenv("FAKE_FLAT_PCT", middle)
    fake.setenv("FAKE_FLAT_PCT_63", end)
    assert iref.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["iref_flat_pct"] == pytest.approx(flat, rel=1e-4)
    assert found["iref_swing_pct"] == pytest.approx(swing, rel=1e-4)


@pytest.mark.parametrize("mode, words", [("error", "ngspice failed"), ("transient", "Transient op"),
                                         ("source", "source stepping"), ("nofile", "was not written"),
                                         ("short", "no point at 1.6 V"), ("repeat", "repeats IREF at 1.5 V"),
                                         ("garbled", "not a row of numbers"), ("negative", "holds a current outside")])
def test_a_bad_run_fails_the_bench(fake, capsys, mode, words):
    fake.setenv("FAKE_MODE", mode)
    assert iref.main() == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("mode, words", [("error", "iref_core.sp"), ("transient", "Transient op"),
                                         ("missing", "0 ibl lines"), ("twice", "2 ibl lines"),
                                         ("garbled", "not a number"), ("tiny", "outside")])
def test_a_bad_core_run_fails_the_bench(fake, capsys, mode, words):
    fake.setenv("FAKE_CORE_MODE", mode)
    assert iref.main() == 1
    assert words in capsys.readouterr().err


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not a row of numbers"):
        iref.read_currents(CASES / "iref_garbled.dat")


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert iref.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
