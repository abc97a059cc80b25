import pytest

from bench.digital import COUNT_BITS, TRACES, conversion_window, digital
from bench.measure import MeasureError
from bench.post import main

US = 1e-6
STEP = 0.05 * US
END = 80 * US
START = 5 * US
IREF = 8e-6


def square(at, edges):
    """1 between each pair of (rise, fall) times, else 0."""
    return 1.0 if any(rise <= at < fall for rise, fall in edges) else 0.0


def waveforms(count=35, inet=4.4e-6, iref=IREF, sdclk_edges=64, bumps=(0.0, 0.0, 0.0), done_pulses=1):
    """A conversion at the test setting: SDRST falls at 5 us, SDCLK rises 1 us later and every 1 us after,
    the chop state steps every 16 periods, done rises at 70 us, and each chop edge adds a charge bump
    (in C) to Inet within the microsecond after it."""
    chop_edges = [START + 16 * k * US for k in range(1, 5)]
    time = [index * STEP for index in range(int(END / STEP) + 1)]
    clocks = [(START + k * US, START + (k + 0.5) * US) for k in range(1, sdclk_edges + 1)]
    chop0_high = [(chop_edges[0], chop_edges[2])]
    chop1_high = [(chop_edges[1], chop_edges[3])]
    dones = [(70 * US + 2 * k * US, 71 * US + 2 * k * US) for k in range(done_pulses)]
    traces = [[] for _ in range(TRACES)]
    for at in time:
        current = inet + sum(charge / US for edge, charge in zip(chop_edges, bumps) if edge <= at < edge + US)
        row = [1.2 * (1 - square(at, [(START, 69.5 * US)])), 1.2 * square(at, clocks), 1.2 * square(at, chop0_high),
               1.2 * square(at, chop1_high), square(at, dones)]
        row += [float(count >> bit & 1) if at > 70 * US else 0.0 for bit in reversed(range(COUNT_BITS))]
        row += [current, iref]
        for trace, value in zip(traces, row):
            trace.append(value)
    return time, traces


def test_known_conversion():
    figures = digital(*waveforms(), degc=37.0)
    assert figures["count"] == 35
    assert figures["expected_count"] == pytest.approx(35.2, abs=1e-3)
    assert figures["count_error"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["reading_error_c"] == pytest.approx(240 * 35 / 64 - 95 - 37)
    assert figures["chop_charge_counts"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("count, error", [(36, 0.8), (34, -1.2)])
def test_count_error_has_its_sign(count, error):
    assert digital(*waveforms(count=count), degc=37.0)["count_error"] == pytest.approx(error, abs=1e-3)


def test_iref_off_by_two_shows():
    figures = digital(*waveforms(iref=2 * IREF), degc=37.0)
    assert figures["count_error"] == pytest.approx(35 - 17.6, abs=1e-3)


def test_worst_chop_charge_in_both_orders():
    # 1 pC against 8 pC a count is 0.125 count
    for bumps in [(0.5e-12, -1.0e-12, 0.25e-12), (-1.0e-12, 0.5e-12, 0.25e-12)]:
        figures = digital(*waveforms(bumps=bumps), degc=37.0)
        assert figures["chop_charge_counts"] == pytest.approx(-0.125, abs=2e-3)
    assert digital(*waveforms(bumps=(0.0, 0.0, 2e-12)), degc=37.0)["chop_charge_counts"] == pytest.approx(0.25, abs=2e-3)


def test_window_is_the_conversion():
    time, traces = waveforms()
    assert conversion_window(time, traces[0], traces[1], 0.6) == (pytest.approx(START, abs=STEP), pytest.approx(69 * US, abs=STEP))


@pytest.mark.parametrize("change, says", [({"sdclk_edges": 63}, "63 SDCLK edges"), ({"done_pulses": 2}, "done"),
                                          ({"done_pulses": 0}, "done")])
def test_broken_conversion_fails(change, says):
    with pytest.raises(MeasureError, match=says):
        digital(*waveforms(**change), degc=37.0)


def test_undecided_count_bit_fails():
    time, traces = waveforms()
    traces[5 + 3][-1] = 0.5
    with pytest.raises(MeasureError, match="count bit"):
        digital(time, traces, degc=37.0)


def test_missing_trace_fails():
    time, traces = waveforms()
    with pytest.raises(MeasureError, match="traces"):
        digital(time, traces[:-1], degc=37.0)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "37")
    assert main(["digital"]) == 1
    assert "digital.dat" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "37")
    (tmp_path / "digital.dat").write_text("0 1 0 x\n")
    assert main(["digital"]) == 1
    assert "error:" in capsys.readouterr().err
