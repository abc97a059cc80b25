import pytest

from bench import sweep


@pytest.fixture
def fake(tmp_path, monkeypatch, fake_ngspice):
    fake_ngspice("fake_ngspice.py")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "sequencer.vvp").write_text("")
    monkeypatch.setattr(sweep, "SEQUENCER_VVP", str(tmp_path / "sequencer.vvp"))
    return monkeypatch


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def journal(path):
    return path.read_text().splitlines()


def test_deck_holds_code_and_one_temperature(fake):
    text = sweep.deck(40, -20, "/h.spice", "/n.spice")
    assert "d_cosim" in text and "$ROOT" not in text
    assert ".param code=40" in text
    assert "option temp=-20\n" in text and "foreach" not in text
    assert "set num_threads=1" in text
    assert "wrdata code40_-20.dat" in text
    assert text.index(".include /h.spice") < text.index(".include /n.spice") < text.index("sensor.spice")


def test_trimmed_sweep_of_a_known_line(fake, capsys):
    assert sweep.main() == 0
    out, err = capsys.readouterr()
    found = figures(out)
    assert "sweep: 538.00 mV at 37 C and code 32, trimmed to code 33" in err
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


def test_two_point_trim_at_the_ends_of_the_range(fake, capsys):
    # A bow of 1 uV/C2 about 37 C: the line through -20 and 85 C reads 2.736 mV high at 37 C, 0.342 C.
    # The line through 37 and 85 C would read 0.75 C off at -20 C instead.
    fake.setenv("FAKE_BOW", "1e-6")
    assert sweep.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["err_two_point_degc"] == pytest.approx(0.342, abs=0.003)
    assert found["err_max_degc"] == pytest.approx(0.406, abs=0.003)


def test_mismatch_temperatures_give_the_two_point_error(fake, capsys):
    fake.setenv("FAKE_BOW", "1e-6")
    assert sweep.main(["-20", "37", "85"]) == 0
    assert figures(capsys.readouterr().out)["err_two_point_degc"] == pytest.approx(0.342, abs=0.003)


def test_progress_of_each_temperature(fake, capsys):
    assert sweep.main() == 0
    out, err = capsys.readouterr()
    finished = [line for line in err.splitlines() if line.startswith("sweep: code 33, ") and " C done, " in line]
    assert len(finished) == len(sweep.TEMPERATURES)
    assert sum(" C done, " in line for line in err.splitlines()) == len(sweep.TEMPERATURES) + 1
    assert "=" not in err and "sweep:" not in out


def test_trim_run_ends_before_the_trimmed_runs_start(fake, tmp_path, capsys):
    fake.setenv("FAKE_JOURNAL", str(tmp_path / "journal"))
    fake.setenv(sweep.JOBS_VARIABLE, "3")
    assert sweep.main(["-20", "37", "85"]) == 0
    events = journal(tmp_path / "journal")
    assert events[:2] == ["start 32 37", "end 32 37"]
    assert sorted(events[2:]) == sorted(f"{kind} 33 {degc}" for kind in ("start", "end") for degc in (-20, 37, 85))


def test_missing_sequencer_fails(fake, tmp_path, capsys):
    (tmp_path / "sequencer.vvp").unlink()
    assert sweep.main(["-20", "37", "85"]) == 1
    assert "make sequencer-vvp" in capsys.readouterr().err


def test_die_that_keeps_code_32_reuses_its_37_c_run(fake, tmp_path, capsys):
    fake.setenv("FAKE_JOURNAL", str(tmp_path / "journal"))
    fake.setenv("FAKE_OFFSET", "0")
    assert sweep.main(["-20", "37", "85"]) == 0
    starts = [event for event in journal(tmp_path / "journal") if event.startswith("start")]
    assert sorted(starts) == ["start 32 -20", "start 32 37", "start 32 85"]
    assert figures(capsys.readouterr().out)["err_max_degc"] == pytest.approx(0.0, abs=1e-3)


def test_temperatures_run_side_by_side(fake, tmp_path, capsys):
    fake.setenv("FAKE_JOURNAL", str(tmp_path / "journal"))
    fake.setenv("FAKE_SECONDS", "0.5")
    fake.setenv(sweep.JOBS_VARIABLE, "3")
    assert sweep.main(["-20", "0", "37", "60", "85"]) == 0
    trimmed = [event.split()[0] for event in journal(tmp_path / "journal")[2:]]
    # Three processes at a time: the first three start before any ends, and never a fourth.
    assert trimmed[:3] == ["start"] * 3
    running = [trimmed[:index].count("start") - trimmed[:index].count("end") for index in range(len(trimmed) + 1)]
    assert max(running) == 3


def test_one_failed_temperature_fails_the_bench(fake, capsys):
    fake.setenv("FAKE_FAIL_DEGC", "50")
    assert sweep.main() == 1
    err = capsys.readouterr().err
    assert "error: 1 of 13 temperatures at code 33 failed: 50 C: ngspice failed on sweep_code33_50.sp" in err
    assert "sweep: code 33, 50 C failed" in err


def test_missing_simulator_fails(fake, capsys):
    fake.setenv("PATH", "/nonexistent")
    assert sweep.main(["-20", "37", "85"]) == 1
    assert "cannot run ngspice on sweep_code32_37.sp" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, cores, runs, size", [("", 8, 13, 8), ("", 8, 3, 3), ("3", 8, 13, 3), ("12", 2, 13, 12),
                                                     ("", 1, 13, 1), ("5", 8, 1, 1)])
def test_pool_size(monkeypatch, jobs, cores, runs, size):
    monkeypatch.setenv(sweep.JOBS_VARIABLE, jobs)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(sweep.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert sweep.pool_size(runs) == size


def test_pool_of_a_mismatch_sample_is_one(monkeypatch):
    monkeypatch.delenv(sweep.JOBS_VARIABLE, raising=False)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert sweep.pool_size(3) == 1


@pytest.mark.parametrize("jobs", ["0", "x", "-2", "1.5"])
def test_bad_pool_size_fails(fake, capsys, jobs):
    fake.setenv(sweep.JOBS_VARIABLE, jobs)
    assert sweep.main(["-20", "37", "85"]) == 1
    assert sweep.JOBS_VARIABLE in capsys.readouterr().err


@pytest.mark.parametrize("mode", ["error", "missing", "no_average"])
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


@pytest.mark.parametrize("argv", [["-20", "85"], ["37"], ["-20", "x", "85"], ["-10", "37", "85"], ["-20", "37", "80"],
                                  ["-20", "37", "37", "85"]])
def test_bad_temperatures_fail(fake, argv):
    assert sweep.main(argv) == 2


def write_states(path, values, averaged):
    """A wrdata file of len(values) 5 us states: VOUTP - VOUTN is values[state], sample_valid is high in the
    last microsecond of each state, avg_valid in the states listed in averaged."""
    rows = []
    for step in range(len(values) * 500 + 6):
        moment = step * 0.01e-6
        state = min(int(moment / 5e-6 + 1e-9), len(values) - 1)
        valid = 1.0 if step < len(values) * 500 and moment - state * 5e-6 >= 4e-6 - 1e-12 else 0.0
        average = 1.0 if state in averaged else 0.0
        rows.append(f"{moment:.6e} {0.52 + values[state]:.9e} {moment:.6e} 0.52 {moment:.6e} {valid} {moment:.6e} {average}")
    path.write_text("\n".join(rows) + "\n")


def test_states_come_from_the_last_four_samples_in_gray_order(tmp_path):
    path = tmp_path / "run.dat"
    # States 00 01 11 10 00: the first 00 follows the operating point and must not be read.
    write_states(path, [0.9, 0.1, 0.3, 0.4, 0.5], {3, 4})
    assert sweep.flagged_states(path) == pytest.approx([0.5, 0.1, 0.3, 0.4], abs=1e-6)


def test_a_run_of_four_states_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_states(path, [0.1, 0.2, 0.3, 0.4], {3})
    with pytest.raises(sweep.MeasureError, match="not 5 states"):
        sweep.flagged_states(path)


def test_a_last_sample_without_avg_valid_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_states(path, [0.1, 0.2, 0.3, 0.4, 0.5], {3})
    with pytest.raises(sweep.MeasureError, match="without avg_valid"):
        sweep.flagged_states(path)
