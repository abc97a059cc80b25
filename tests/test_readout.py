from pathlib import Path

import pytest

from bench import readout
from bench.seq import SeqError

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "readout_timing.log").read_text()
RESET = (CASES / "readout_reset.log").read_text()


def test_known_logs():
    found = readout.figures(TIMING, RESET)
    assert found["failures"] == 3
    assert found["unknown_outputs"] == 7
    assert found["checks"] == 517
    assert found["conversions"] == 2
    assert found["reset_conversions"] == 43


def test_logs_in_the_wrong_places_fail():
    with pytest.raises(SeqError):
        readout.figures(RESET, TIMING)


@pytest.mark.parametrize("timing, reset", [
    ("", RESET),
    (TIMING, ""),
    (TIMING.replace("failures = 3", "failures = three"), RESET),
    (TIMING + "failures = 0\n", RESET),
    (TIMING, RESET.replace("unknown_outputs = 7", "unknown_outputs = -1")),
    (TIMING.replace("checks = 517", "checks = 0"), RESET),
    (TIMING, RESET.replace("conversions = 43", "conversions = 0")),
    (TIMING, RESET.replace("aborts = 44", "aborts = 0")),
])
def test_garbled_or_empty_logs_fail(timing, reset):
    with pytest.raises(SeqError):
        readout.figures(timing, reset)


def test_bench_prints_both_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(readout, "simulate", lambda folder, name: {"timing": TIMING, "reset": RESET}[name])
    assert readout.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 3" in printed and "unknown_outputs = 7" in printed
    assert sum(line.startswith("FAIL ") for line in printed) == 1


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert readout.main() == 1
    assert "failures" not in capsys.readouterr().out
