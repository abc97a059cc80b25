import math

import pytest

from bench import post

STEP = 5e-6


def waveform(level, end_us=100.0, step_us=0.5):
    """Time points every step_us and level(t) at each."""
    time = [index * step_us * 1e-6 for index in range(int(round(end_us / step_us)) + 1)]
    return time, [level(t) for t in time]


def sequencer_flags(time, first_averaged=4):
    """sample_valid in the last microsecond of every 5 us state, and avg_valid over whole states from
    state first_averaged on, as the sequencer gives them at 1 MHz with settle = 4."""
    def state(t):
        return int(t / STEP + 1e-9)

    sample_valid = [1.0 if t - state(t) * STEP >= 4e-6 - 1e-12 else 0.0 for t in time]
    avg_valid = [1.0 if state(t) + 1 >= first_averaged else 0.0 for t in time]
    return sample_valid, avg_valid


def chop_offset(t):
    # Each state of a Gray cycle leaves its own error: +40, -40, +10, -10 mV.
    return (0.040, -0.040, 0.010, -0.010)[int(t / STEP) % 4]


def test_startup_step_known_answer():
    time, positive = waveform(lambda t: (0.6 if t > 30e-6 else 0.0) + chop_offset(t), step_us=0.01)
    figures = post.startup(time, positive, [0.0] * len(time), *sequencer_flags(time), 45.0)
    assert figures["settle_us"] == pytest.approx(49.985, abs=0.01)
    assert figures["final_mv"] == pytest.approx(600.0)
    # 600 mV reads 45 C, so the part reads true at 45 C and 20 C high at 25 C.
    assert figures["final_error_degc"] == pytest.approx(0.0)
    assert post.startup(time, positive, [0.0] * len(time), *sequencer_flags(time), 25.0)["final_error_degc"] == pytest.approx(20.0)


def test_startup_of_a_dead_core_reads_far_off():
    time, positive = waveform(lambda t: 0.0)
    _, negative = waveform(lambda t: 0.52)
    figures = post.startup(time, positive, negative, *sequencer_flags(time), 85.0)
    assert figures["final_error_degc"] == pytest.approx(-180.0)


def test_startup_counts_negative_output():
    time, positive = waveform(lambda t: 1.1, step_us=0.01)
    _, negative = waveform(lambda t: 0.52 if t > 60e-6 else 0.0, step_us=0.01)
    figures = post.startup(time, positive, negative, *sequencer_flags(time), 27.0)
    assert figures["settle_us"] == pytest.approx(79.985, abs=0.01)
    assert figures["final_mv"] == pytest.approx(580.0)


def test_startup_that_never_settles_fails():
    time, positive = waveform(lambda t: t * 1e4)
    with pytest.raises(post.MeasureError):
        post.startup(time, positive, [0.0] * len(time), *sequencer_flags(time), 27.0)


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert "startup.dat was not written" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    time, positive = waveform(lambda t: (0.6 if t > 30e-6 else 0.0) + chop_offset(t), step_us=0.01)
    sample_valid, avg_valid = sequencer_flags(time)
    rows = [f"{t:.6e} {p:.6e} {t:.6e} 0.0 {t:.6e} {s:.1f} {t:.6e} {a:.1f}"
            for t, p, s, a in zip(time, positive, sample_valid, avg_valid)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "45")
    assert post.main(["startup"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["settle_us = 49.98", "final_mv = 600"]


@pytest.mark.parametrize("temperature", [None, "hot"])
def test_startup_without_a_temperature_fails(tmp_path, monkeypatch, temperature):
    time, positive = waveform(lambda t: 0.6)
    sample_valid, avg_valid = sequencer_flags(time)
    (tmp_path / "startup.dat").write_text("\n".join(f"{t:.6e} {p:.6e} {t:.6e} 0.0 {t:.6e} {s:.1f} {t:.6e} {a:.1f}"
                                                     for t, p, s, a in zip(time, positive, sample_valid, avg_valid)) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    assert post.main(["startup"]) == 1


def test_main_refuses_unknown_bench():
    assert post.main(["sweep"]) == 2
    assert post.main(["mismatch"]) == 2
    assert post.main(["supply"]) == 2


def trim_log(step_mv=2.0, skip=None, big_step=None, circuit_step_mv=None, circuit_skip=None, offset_mv=0.0):
    """The bleed deck's 64 codes, 536 mV at code 32 and step_mv lower each code up (big_step = (code, mV) gives
    one other step), and the whole circuit's codes 0, 32 and 63 with circuit_step_mv."""
    steps = [step_mv * 1e-3] * 63
    if big_step:
        steps[big_step[0]] = big_step[1] * 1e-3
    lines = ["Doing analysis at TEMP = 27.000000"]
    for code in range(64):
        if code != skip:
            volts = 0.536 + sum(steps[code:32]) - sum(steps[32:code]) + offset_mv * 1e-3
            lines.append(f"trim_out {code} {volts:.6f}")
    circuit = (circuit_step_mv if circuit_step_mv is not None else step_mv) * 1e-3
    for code in (32, 0, 63):
        if code != circuit_skip:
            lines.append(f"range_out {code} {0.536 + (32 - code) * circuit:.6f}")
    return "\n".join(lines)


def test_trim_known_dac():
    figures = post.trim(trim_log())
    assert figures["step_min_mv"] == pytest.approx(2.0)
    assert figures["step_max_mv"] == pytest.approx(2.0)
    assert figures["range_up_degc"] == pytest.approx(8.0)
    assert figures["range_down_degc"] == pytest.approx(7.75)
    assert figures["bleed_offset_mv"] == pytest.approx(0.0)


def test_trim_range_is_the_whole_circuit_and_the_steps_the_bleed():
    figures = post.trim(trim_log(step_mv=2.0, circuit_step_mv=2.5))
    assert figures["step_max_mv"] == pytest.approx(2.0)
    assert figures["range_up_degc"] == pytest.approx(10.0)
    assert figures["range_down_degc"] == pytest.approx(31 * 2.5 / 8)
    assert figures["bleed_range_up_degc"] == pytest.approx(8.0)
    assert figures["bleed_range_down_degc"] == pytest.approx(7.75)


@pytest.mark.parametrize("code", [0, 62])
def test_trim_finds_the_largest_and_smallest_step_anywhere(code):
    large = post.trim(trim_log(big_step=(code, 2.4)))
    assert large["step_max_mv"] == pytest.approx(2.4) and large["step_min_mv"] == pytest.approx(2.0)
    small = post.trim(trim_log(big_step=(code, 1.6)))
    assert small["step_min_mv"] == pytest.approx(1.6) and small["step_max_mv"] == pytest.approx(2.0)


def test_trim_catches_a_reversed_step():
    figures = post.trim(trim_log(big_step=(62, -1.0)))
    assert figures["step_min_mv"] == pytest.approx(-1.0)
    assert figures["step_max_mv"] == pytest.approx(2.0)


def test_trim_direction_matters():
    # A DAC that raised the output with the code would read as negative steps and ranges.
    figures = post.trim(trim_log(step_mv=-2.0))
    assert figures["step_max_mv"] == pytest.approx(-2.0)
    assert figures["range_up_degc"] == pytest.approx(-8.0)


def test_trim_bleed_deck_off_the_circuit_fails():
    assert post.trim(trim_log(offset_mv=0.9))["bleed_offset_mv"] == pytest.approx(0.9)
    for offset in (1.1, -1.1):
        with pytest.raises(post.MeasureError, match="off the whole circuit"):
            post.trim(trim_log(offset_mv=offset))


@pytest.mark.parametrize("text", [trim_log(skip=17), trim_log(circuit_skip=63), trim_log(circuit_skip=32),
                                  trim_log() + "\ntrim_out 5 0.5", trim_log() + "\nrange_out 0 0.6",
                                  trim_log() + "\nrange_out 5 0.5", trim_log() + "\ntrim_out 64 0.5",
                                  trim_log() + "\ntrim_out 3 0.5 0.5", "trim_out 3 oops", "trim_out 3 0Note: gmin", "",
                                  trim_log(skip=3) + "\ntrim_out 3 nan"])
def test_trim_garbled_log_fails(text):
    with pytest.raises(post.MeasureError):
        post.trim(text)


def chop_edges(taus, steps, end_us=25.0):
    """A waveform that jumps by steps[k] at chop edge k + 1 (5, 10, 15, 20 us) and decays with taus[k]."""
    def level(t):
        edge = min(int(t / STEP), 4)
        if edge == 0:
            return 1.0
        age = t - edge * STEP
        return 1.0 + steps[edge - 1] * math.exp(-age / taus[edge - 1])
    time = [index * 5e-9 for index in range(int(end_us * 200) + 1)]
    return time, [level(t) for t in time]


@pytest.mark.parametrize("order", [1, -1])
def test_chopsettle_takes_the_worst_edge_in_both_orders(order):
    taus = (0.3e-6, 0.5e-6, 0.7e-6, 0.4e-6)[::order]
    time, positive = chop_edges(taus, (0.04, -0.04, 0.04, -0.04))
    _, gate = chop_edges((0.2e-6,) * 4, (-0.07, 0.02, -0.03, 0.01)[::order])
    _, regulated = chop_edges((0.2e-6,) * 4, (-0.05, -0.02, 0.03, 0.01))
    figures = post.chopsettle(time, positive, gate, regulated)
    # 40 mV comes within 0.8 mV of its value 15 ns before the next edge, which still holds a residue.
    def settle_us(tau):
        return tau * 1e6 * math.log(0.04 / (0.8e-3 + 0.04 * math.exp(-(STEP - 15e-9) / tau)))
    assert figures["settle_us"] == pytest.approx(settle_us(0.7e-6), rel=2e-3)
    for edge, tau in enumerate(taus, 1):
        assert figures[f"settle_edge{edge}_us"] == pytest.approx(settle_us(tau), rel=2e-3)
    assert figures["voutp_peak_mv"] == pytest.approx(40.0 if order == 1 else -40.0, rel=1e-3)
    assert figures["vbp_peak_mv"] == pytest.approx(-70.0, rel=1e-3)
    assert figures["vreg_peak_mv"] == pytest.approx(-50.0, rel=1e-3)


def test_chopsettle_short_run_fails():
    time, positive = chop_edges((0.3e-6,) * 4, (0.04,) * 4, end_us=20.0)
    with pytest.raises(post.MeasureError):
        post.chopsettle(time, positive, positive, positive)


def log_frequencies(low, high, per_decade=50):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_noise_white_known_answer():
    # 1 uV/sqrt(Hz) from 1 Hz to 100 MHz holds 10 mV on one sample, and the mean of four
    # uncorrelated samples holds half of that.
    frequency = log_frequencies(1.0, 1e8)
    figures = post.noise(frequency, [1e-6] * len(frequency))
    assert figures["sample_uv"] == pytest.approx(1e4, rel=1e-3)
    assert figures["reading_uv"] == pytest.approx(5e3, rel=0.02)
    assert figures["reading_mdegc"] == pytest.approx(5e3 / 8.0, rel=0.02)


def test_noise_of_a_single_pole_on_the_deck_grid():
    # The output pole of Rout and the ADC's capacitor (0.48 us) on the deck's 20 points a decade:
    # samples 5 us apart are uncorrelated, so the reading holds half the rms of one sample.
    frequency = log_frequencies(1.0, 1e8, per_decade=20)
    pole = 1 / (2 * math.pi * 0.48e-6)
    figures = post.noise(frequency, [1e-6 / math.sqrt(1 + (f / pole) ** 2) for f in frequency])
    assert figures["sample_uv"] == pytest.approx(1e-6 * math.sqrt(pole * math.pi / 2) * 1e6, rel=0.01)
    assert figures["reading_uv"] / figures["sample_uv"] == pytest.approx(0.5, rel=0.01)


def test_noise_below_the_state_rate_is_not_averaged():
    # Under 1 kHz the four samples of one reading see the same noise.
    frequency = log_frequencies(1.0, 1e3)
    figures = post.noise(frequency, [1e-6] * len(frequency))
    assert figures["reading_uv"] == pytest.approx(figures["sample_uv"], rel=1e-3)


def test_noise_average_gain_nulls_at_the_cycle_rate():
    assert post.average_gain(0.0) == 1.0
    assert post.average_gain(1 / (4 * STEP)) == pytest.approx(0.0, abs=1e-12)
    assert post.average_gain(1 / STEP) == pytest.approx(1.0)


def test_noise_from_zero_frequency_fails():
    with pytest.raises(post.MeasureError):
        post.noise([0.0, 1.0], [1e-6, 1e-6])


def test_noise_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise.dat").write_text("1 2e-6\n10 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1
    assert "not finite" in capsys.readouterr().err
