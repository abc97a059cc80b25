import shutil
from pathlib import Path

import pytest

from bench import offmode, post
from bench.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 0.01e-6
STATE = 5e-6
DVDD = 1.2


def events(**changes):
    timing = {"dvdd_rise": 25e-6, "en_rise": 30.2e-6, "en_fall": None, "dvdd_fall": 80.5e-6, "end": 97.5e-6}
    timing.update(changes)
    return timing


def chop_offset(t, en_rise):
    # Each state leaves its own error, +40, -40, +10 and -10 mV, which the four-state mean cancels.
    return (0.040, -0.040, 0.010, -0.010)[int((t - en_rise) / STATE) % 4]


def bench_run(timing=None, output=None, supply=None, voutp=0.3e-3, voutn=-0.5e-3, leaks=(20e-12, -30e-12)):
    """The vectors of bench/enable.sp for a macro that wakes as output(t) says, in its order."""
    timing = timing or events()
    en_fall = timing["en_fall"] or timing["end"] + 1.0
    output = output or (lambda t: 0.6 + (0.1 if t < 49.9e-6 else 0.0))
    supply = supply or default_supply(timing)
    time = [index * STEP for index in range(int(round(timing["end"] / STEP)) + 1)]

    def rail(t):
        if t < timing["dvdd_rise"] or t > timing["dvdd_fall"] + 1e-6:
            return 0.0
        if t < timing["dvdd_rise"] + 1e-6:
            return DVDD * (t - timing["dvdd_rise"]) / 1e-6
        if t > timing["dvdd_fall"]:
            return DVDD * (timing["dvdd_fall"] + 1e-6 - t) / 1e-6
        return DVDD

    def driven(t):
        return timing["en_rise"] <= t < en_fall

    def enabled(t):
        return driven(t) and rail(t) > DVDD / 2

    # The sequencer first sees EN at the next whole microsecond, which ends the first cycle of state 00,
    # and flags the last microsecond of each 5 us state while EN stays high.
    start = int(timing["en_rise"] * 1e6) * 1e-6

    def flagged(t):
        if not enabled(t) or t < start + 1e-6:
            return False
        return (t - start) % STATE >= STATE - 1e-6 - 1e-12 and t < timing["dvdd_fall"]

    def averaged(t):
        return flagged(t) and t - start >= 3 * STATE

    vectors = [
        [output(t) + (chop_offset(t, timing["en_rise"]) if enabled(t) else 0.0) for t in time],
        [0.0] * len(time),
        [1.0 if flagged(t) else 0.0 for t in time],
        [1.0 if averaged(t) else 0.0 for t in time],
        [rail(t) for t in time],
        [rail(t) if driven(t) else 0.0 for t in time],
        [supply(t) for t in time],
        [2.4 if enabled(t) else 0.1e-3 for t in time],
        [voutp] * len(time),
        [voutn] * len(time),
        [250e-9 if enabled(t) else 0.0 for t in time],
        [leaks[0] if enabled(t) else 1e-6 for t in time],
        [leaks[1] if enabled(t) else 1e-6 for t in time],
    ]
    return time, vectors


def default_supply(timing):
    def supply(t):
        if t < 10e-6:
            return 1e-6
        if t < timing["dvdd_rise"]:
            return 2e-9
        if t < timing["en_rise"]:
            return 3e-9
        if t < timing["dvdd_fall"]:
            return 50e-6
        if t < timing["dvdd_fall"] + 5e-6:
            return 1e-6
        return 4e-9
    return supply


def figures(run, degc=45.0):
    time, vectors = run
    return offmode.enable(time, *vectors, degc)


def test_known_answer():
    result = figures(bench_run())
    assert result["off_na"] == pytest.approx(2.0, rel=1e-6)
    assert result["off_drift_na"] == pytest.approx(0.0, abs=1e-6)
    assert result["dvdd_up_na"] == pytest.approx(3.0, rel=1e-6)
    assert result["dvdd_off_na"] == pytest.approx(4.0, rel=1e-6)
    # The reading at 64.985 us is the first whose four samples all come after the output has settled.
    assert result["wake_us"] == pytest.approx(34.785, abs=0.01)
    assert result["final_mv"] == pytest.approx(600.0)
    assert result["final_error_degc"] == pytest.approx(0.0)
    assert result["readings"] == 7
    assert result["idd_on_ua"] == pytest.approx(50.0)
    assert result["en_stage_na"] == pytest.approx(250.0)
    assert result["pulldown_on_na"] == pytest.approx(-0.03)
    assert result["vreg_off_mv"] == pytest.approx(0.1)
    assert result["vreg_dvdd_off_mv"] == pytest.approx(0.1)
    assert result["outputs_dvdd_off_mv"] == pytest.approx(-0.5)


def test_final_error_against_the_run_temperature():
    assert figures(bench_run(), degc=25.0)["final_error_degc"] == pytest.approx(20.0)


def test_macro_that_never_wakes_reads_far_off():
    result = figures(bench_run(output=lambda t: -0.52))
    assert result["final_error_degc"] < -100


@pytest.mark.parametrize("voutp, voutn, worst", [(0.3e-3, -0.5e-3, -0.5), (-0.7e-3, 0.2e-3, -0.7), (0.9e-3, 0.2e-3, 0.9)])
def test_outputs_pick_the_larger_in_either_order(voutp, voutn, worst):
    assert figures(bench_run(voutp=voutp, voutn=voutn))["outputs_dvdd_off_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("leaks, worst", [((20e-12, -30e-12), -0.03), ((-50e-12, 40e-12), -0.05),
                                         ((60e-12, 10e-12), 0.06)])
def test_pulldowns_pick_the_larger_in_either_order(leaks, worst):
    assert figures(bench_run(leaks=leaks))["pulldown_on_na"] == pytest.approx(worst)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_over_the_window_keeps_its_sign(sign):
    timing = events()
    base = default_supply(timing)

    def supply(t):
        # 1 nA/us over the off window, so its second half lies 2.5 nA from its first.
        if 10e-6 <= t < timing["dvdd_rise"]:
            return 10e-9 + sign * (t - 22.0e-6) * 1e-3
        return base(t)

    result = figures(bench_run(supply=supply))
    assert result["off_na"] == pytest.approx(10.0, rel=1e-4)
    assert result["off_drift_na"] == pytest.approx(sign * 2.5, rel=1e-4)


def test_later_wake_counts_from_en():
    timing = events(dvdd_fall=90.5e-6, end=107.5e-6)
    result = figures(bench_run(timing=timing, output=lambda t: 0.6 + (0.1 if t < 54.9e-6 else 0.0)))
    assert result["wake_us"] == pytest.approx(39.785, abs=0.01)


def test_reading_that_never_settles_fails():
    with pytest.raises(MeasureError):
        figures(bench_run(output=lambda t: 0.5 + t * 1e3))


def test_reading_settled_too_late_to_trust_fails():
    # Only the last three readings agree, which is too few to call the final value settled.
    with pytest.raises(MeasureError):
        figures(bench_run(output=lambda t: 0.6 + (0.1 if t < 59.9e-6 else 0.0)))


def test_swapped_supply_sign_fails():
    timing = events()
    base = default_supply(timing)
    with pytest.raises(MeasureError, match="sign"):
        figures(bench_run(supply=lambda t: -base(t)))


@pytest.mark.parametrize("timing", [events(en_rise=20.2e-6), events(dvdd_fall=28e-6, end=50e-6),
                                    events(en_fall=70e-6)])
def test_edges_out_of_order_fail(timing):
    with pytest.raises(MeasureError):
        figures(bench_run(timing=timing))


def test_en_above_dvdd_fails():
    time, vectors = bench_run()
    vectors[5] = [value + 0.05 if value > 0.6 else value for value in vectors[5]]
    with pytest.raises(MeasureError, match="above DVDD"):
        offmode.enable(time, *vectors, 45.0)


def test_run_that_ends_before_the_macro_is_off_fails():
    with pytest.raises(MeasureError):
        figures(bench_run(timing=events(end=83e-6)))


def test_crossings_both_ways():
    assert offmode.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.5) == [(0.5, True), (2.5, False)]


def write_run(folder, run):
    time, vectors = run
    rows = [" ".join(f"{t:.9e} {vector[index]:.9e}" for vector in vectors) for index, t in enumerate(time)]
    (folder / "enable.dat").write_text("\n".join(rows) + "\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, bench_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "45")
    assert post.main(["enable"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "off_na = 2" in lines
    assert "wake_us = 34.785" in lines


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert post.main(["enable"]) == 1
    assert "enable.dat was not written" in capsys.readouterr().err


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    shutil.copy(CASES / "enable_garbled.dat", tmp_path / "enable.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert post.main(["enable"]) == 1


def test_main_needs_the_temperature(tmp_path, monkeypatch):
    write_run(tmp_path, bench_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["enable"]) == 1
