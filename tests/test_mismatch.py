import pytest

from bench import mismatch
from bench.measure import MeasureError


@pytest.fixture
def fake(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("fake_mismatch_ngspice.py")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def states_file(path, code, outputs=None, latch=None, rows=None):
    """A wrdata file of the deck for one temperature, rows in the deck's order (states 00, 01, 10, 11), every
    latch at its rail unless latch = (index, state, volts). outputs maps each state to its output."""
    outputs = outputs or {"00": 0.57, "01": 0.51, "11": 0.55, "10": 0.53}
    lines = []
    for state in ("00", "01", "10", "11"):
        values = [int(state[1]), outputs[state], int(state[0]), 2.4]
        for index, (true, complement) in enumerate(mismatch.expected_levels(state, code)):
            level = 2.4 * true
            if latch and latch[:2] == (index, state):
                level = latch[2]
            values += [level, 2.4 * complement]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows if rows is not None else lines) + "\n")
    return path


def test_deck_steps_the_states_at_each_temperature():
    text = mismatch.deck(40, (-20, 37, 85), "/h.spice", "/n.spice")
    assert ".param code=40" in text and "set num_threads=1" in text
    assert text.count("dc vbit0 0 1 1 vbit1 0 1 1") == 3 and "tran" not in text and "d_cosim" not in text
    assert text.index("option temp=-20") < text.index("wrdata states_code40_m20.dat") < text.index("option temp=37")
    assert "Bchop0 chop0_src 0 V = {dvdd} * v(bit0)" in text and "Bchop1 chop1_src 0 V = {dvdd} * v(bit1)" in text
    assert "v(xdut.xsensor.t5b)" in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index("betrim_tb.spice")


@pytest.mark.parametrize("state, code, levels", [("00", 32, [0, 0, 0, 0, 0, 0, 0, 1]), ("01", 1, [1, 0, 1, 0, 0, 0, 0, 0]),
                                                 ("10", 63, [0, 1, 1, 1, 1, 1, 1, 1]), ("11", 6, [1, 1, 0, 1, 1, 0, 0, 0])])
def test_latch_levels_follow_the_state_and_the_code(state, code, levels):
    assert mismatch.expected_levels(state, code) == [(level, 1 - level) for level in levels]


def test_read_states_gives_the_outputs_in_order(tmp_path):
    # The deck writes 00, 01, 10, 11, and the states come back in the order 00, 01, 11, 10.
    outputs, furthest = mismatch.read_states(states_file(tmp_path / "s.dat", 37), 37)
    assert outputs == pytest.approx([0.57, 0.51, 0.55, 0.53])
    assert furthest == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("latch", [(0, "00", 1.2), (7, "10", 1.2), (2, "01", 2.4 * 0.9)])
def test_unresolved_latch_fails(tmp_path, latch):
    # Bit 0 of code 37 is high, so t0 near 0.24 V of a 2.4 V rail is off its rail by a tenth.
    with pytest.raises(MeasureError, match="did not resolve"):
        mismatch.read_states(states_file(tmp_path / "s.dat", 37, latch=latch), 37)


@pytest.mark.parametrize("latch, share", [((0, "00", 0.06), 0.025), ((7, "10", 0.072), 0.03)])
def test_latch_near_its_rail_passes_and_the_furthest_is_kept(tmp_path, latch, share):
    # c0 is low in state 0 and t5 low in state 3 at code 0, so each sits a share of VREG off its rail.
    path = states_file(tmp_path / "s.dat", 0, latch=latch)
    assert mismatch.read_states(path, 0)[1] == pytest.approx(share)


@pytest.mark.parametrize("rows", [[], ["0 0.5"], ["x"] * 4])
def test_garbled_states_fail(tmp_path, rows):
    with pytest.raises(MeasureError):
        mismatch.read_states(states_file(tmp_path / "s.dat", 32, rows=rows), 32)


@pytest.mark.parametrize("keep, message", [([0, 1, 2], "not all four"), ([0, 1, 2, 2], "repeats state 10")])
def test_missing_or_repeated_state_fails(tmp_path, keep, message):
    path = states_file(tmp_path / "s.dat", 32)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[index] for index in keep) + "\n")
    with pytest.raises(MeasureError, match=message):
        mismatch.read_states(path, 32)


def test_chop_bit_between_levels_fails(tmp_path):
    path = states_file(tmp_path / "s.dat", 32)
    lines = path.read_text().splitlines()
    lines[1] = "5.0e-01" + lines[1][lines[1].index(" "):]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not 0 or 1"):
        mismatch.read_states(path, 32)


def test_missing_states_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.read_states(tmp_path / "none.dat", 32)


def test_trimmed_die_of_a_known_line(fake, capsys):
    assert mismatch.main() == 0
    out, err = capsys.readouterr()
    found = figures(out)
    # 2 mV high at code 32, so code 33 lands on the line, and state 00 carries +30 mV of chop error.
    assert found["trim_code"] == 33
    assert found["average_mv"] == pytest.approx(538.0, abs=1e-6)
    assert found["one_state_mv"] == pytest.approx(568.0, abs=1e-6)
    assert found["untrimmed_steps"] == pytest.approx(1.0, abs=1e-6)
    assert found["err_max_degc"] == pytest.approx(0.0, abs=1e-6)
    assert found["slope_mv_per_degc"] == pytest.approx(8.0, abs=1e-6)
    assert "every latch within 0.00 % of VREG" in err


def test_slope_error_shows_at_the_cold_end(fake, capsys):
    fake.setenv("FAKE_SLOPE", "0.0082")
    assert mismatch.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["slope_mv_per_degc"] == pytest.approx(8.2, abs=1e-6)
    # Trimmed at 37 C to the nearest code, the reading at -20 C is about 0.025 x 57 C low.
    assert found["err_worst_degc"] == pytest.approx(-1.425, abs=0.15)
    assert found["err_max_degc"] == pytest.approx(1.425, abs=0.15)
    assert found["err_two_point_degc"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("bow, worst", [(1e-6, 0.406), (-1e-6, -0.406)])
def test_bow_is_read_at_both_ends(fake, capsys, bow, worst):
    # A bow of 1 uV/C2 about 37 C reads 3.249 mV off at -20 C and 2.304 mV at 85 C, so -20 C is the worst,
    # and the line through -20 and 85 C reads 2.736 mV off at 37 C.
    fake.setenv("FAKE_BOW", str(bow))
    assert mismatch.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["err_worst_degc"] == pytest.approx(worst, abs=0.003)
    assert found["err_two_point_degc"] == pytest.approx(0.342, abs=0.003)


def test_untrimmed_run_comes_first_and_the_trimmed_runs_share_a_process(fake, tmp_path):
    fake.setenv("FAKE_JOURNAL", str(tmp_path / "journal"))
    assert mismatch.main() == 0
    assert (tmp_path / "journal").read_text().splitlines() == ["run 32 37", "run 33 -20 37 85"]


def test_die_that_keeps_code_32_reuses_its_37_c_run(fake, tmp_path, capsys):
    fake.setenv("FAKE_JOURNAL", str(tmp_path / "journal"))
    fake.setenv("FAKE_OFFSET", "0")
    assert mismatch.main() == 0
    assert (tmp_path / "journal").read_text().splitlines() == ["run 32 37", "run 32 -20 85"]
    assert figures(capsys.readouterr().out)["trim_code"] == 32


@pytest.mark.parametrize("mode, message", [("error", "ngspice failed"), ("transient", "Transient op"),
                                           ("source", "source stepping"), ("nan", "not finite"),
                                           ("short", "not all four")])
def test_failed_simulation_fails(fake, capsys, mode, message):
    fake.setenv("FAKE_MODE", mode)
    assert mismatch.main() == 1
    assert message in capsys.readouterr().err


def test_unresolved_latch_fails_the_bench(fake, capsys):
    fake.setenv("FAKE_STUCK", "3")
    fake.setenv("FAKE_STUCK_STATE", "10")
    assert mismatch.main() == 1
    assert "t1 sits at 1.200 V in state 10" in capsys.readouterr().err


def test_die_outside_the_trim_range_fails(fake, capsys):
    fake.setenv("FAKE_OFFSET", "0.09")
    assert mismatch.main() == 1
    assert "outside the trim range" in capsys.readouterr().err


def test_missing_simulator_fails(fake, capsys):
    fake.setenv("PATH", "/nonexistent")
    assert mismatch.main() == 1
    assert "cannot run ngspice" in capsys.readouterr().err


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert mismatch.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
