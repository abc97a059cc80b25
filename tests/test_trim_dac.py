import pytest

from bench import trim_dac


@pytest.fixture
def fake(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("fake_trim_ngspice.py")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("BETRIM_JOBS", "2")
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_circuit_deck_runs_each_code_and_prints_the_feed():
    text = trim_dac.circuit_deck([0, 63], "/h.spice", "/n.spice")
    assert "foreach step 0 63" in text and "Vchop0 chop0_src 0 0" in text and "Vchop1 chop1_src 0 0" in text
    assert 'echo "feed $step $&vreg $&ibl $&core"' in text


def test_bleed_deck_sweeps_every_code_from_the_feed():
    text = trim_dac.bleed_deck([2.40298, 4.82411e-06, 9.64821e-06], "/h.spice", "/n.spice")
    assert "dc vcode 0 63 1" in text and "Xout vo voutp voutn vreg 0 0 0 vreg output_stage" in text
    assert "Vreg vreg_src 0 2.40298" in text and "Rreg vreg_src vreg 20" in text
    assert "Ibl 0 ibl 4.824110e-06" in text and "Icore 0 vo 9.648210e-06" in text
    assert "Rt5b t5b_src t5b 1k" in text and "ng" not in text.split(".control")[0].split("Xbleed")[0].lower()


@pytest.mark.parametrize("code, bits", [(0, "000000"), (32, "100000"), (63, "111111"), (37, "100101")])
def test_trim_pins_give_the_code_in_binary(code, bits):
    # Evaluate the B-source expressions as ngspice would, with v(code) a hair off the whole number.
    lines = [line for line in trim_dac.trim_pins("vreg_src").splitlines() if line.startswith("Bt")]
    found = {}
    for line in lines:
        name, expression = line.split()[0], line.split(" V = ")[1]
        python = (expression.replace("v(vreg_src)", "1.0").replace("v(code)", repr(code - 1e-9))
                  .replace("floor", "__import__('math').floor"))
        found[name] = eval(python)
    assert "".join(str(round(found[f"Bt{bit}"])) for bit in reversed(range(6))) == bits
    assert all(found[f"Bt{bit}"] + found[f"Bt{bit}b"] == 1 for bit in range(6))


def test_known_dac(fake, capsys):
    fake.setenv("FAKE_STEP_MV", "2.5")
    fake.setenv("FAKE_CIRCUIT_STEP_MV", "2.25")
    assert trim_dac.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["step_min_mv"] == pytest.approx(2.5)
    assert found["step_max_mv"] == pytest.approx(2.5)
    # The ranges come from the whole circuit: 32 steps of 2.25 mV up from code 32 are 72 mV, 9 C.
    assert found["range_up_degc"] == pytest.approx(9.0)
    assert found["range_down_degc"] == pytest.approx(31 * 2.25 / 8)
    assert found["bleed_range_up_degc"] == pytest.approx(10.0)


def test_bleed_deck_gets_the_feed_of_code_32(fake, tmp_path):
    assert trim_dac.main() == 0
    text = (tmp_path / "trim_bleed.sp").read_text()
    assert "Vreg vreg_src 0 2.40298" in text and "Icore 0 vo 9.648210e-06" in text


@pytest.mark.parametrize("deck", ["trim_circuit", "trim_circuit_ends", "trim_bleed"])
def test_failed_deck_fails_the_bench(fake, capsys, deck):
    fake.setenv("FAKE_FAIL_DECK", deck)
    assert trim_dac.main() == 1
    assert f"{deck}.sp" in capsys.readouterr().err


def test_transient_operating_point_fails_the_bench(fake, capsys):
    fake.setenv("FAKE_TRANSIENT_DECK", "trim_circuit_ends")
    assert trim_dac.main() == 1
    assert "Transient op" in capsys.readouterr().err


def test_missing_code_fails_the_bench(fake, capsys):
    fake.setenv("FAKE_SKIP_CODE", "40")
    assert trim_dac.main() == 1
    assert "63 of the 64 codes" in capsys.readouterr().err


def test_bleed_deck_off_the_circuit_fails_the_bench(fake, capsys):
    fake.setenv("FAKE_OFFSET_MV", "1.5")
    assert trim_dac.main() == 1
    assert "+1.500 mV off the whole circuit" in capsys.readouterr().err


def test_feed_without_a_regulated_supply_fails(fake, capsys):
    fake.setenv("FAKE_VREG", "0.001")
    assert trim_dac.main() == 1
    assert "feed line" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["feed 32 2.4 1e-6", "feed 32 2.4 1e-6 2e-6\nfeed 32 2.4 1e-6 2e-6",
                                  "feed 0 2.4 1e-6 2e-6", "feed 32 2.4 1e-6 1e-3"])
def test_bad_feed_fails(text):
    with pytest.raises(trim_dac.TrimDacError):
        trim_dac.bleed_feed(text)


def test_feed_of_code_32():
    assert trim_dac.bleed_feed("feed 0 2.3 1e-6 2e-6\nfeed 32 2.40298 4.82411E-06 9.64821E-06") == pytest.approx(
        {"vreg": 2.40298, "ibl": 4.82411e-06, "core": 9.64821e-06})


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_dac.main() == 1
