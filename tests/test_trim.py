import math
import subprocess
import sys
from pathlib import Path

import pytest

from trim import LSB_V, TrimError, count_degc, nominal_count_ratio, nominal_output, reading_degc, trim_code, trim_count
from trim.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run(capsys, *argv):
    status = main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return status, out, err


def codes_of(text, mode="analog"):
    lines = text.splitlines()
    assert lines[0] == "die,mode,code"
    rows = [line.split(",") for line in lines[1:]]
    assert all(found in ("analog", "digital") for _, found, _ in rows)
    return {die: int(code) for die, found, code in rows if found == mode}


# LIBRARY

def test_nominal_transfer_points():
    assert nominal_output(-20) == pytest.approx(0.080)
    assert nominal_output(37) == pytest.approx(0.536)
    assert nominal_output(85) == pytest.approx(0.920)
    assert reading_degc(0.536) == pytest.approx(37.0)


def test_nominal_reading_keeps_code_32():
    assert trim_code(0.536) == 32


@pytest.mark.parametrize("offset_degc, code", [(1.0, 36), (-1.0, 28), (7.75, 63), (-8.0, 0), (0.3, 33), (-0.3, 31)])
def test_known_lines(offset_degc, code):
    # A part that reads high needs more bleed current, so a higher code.
    assert trim_code(nominal_output(37 + offset_degc)) == code


def test_step_is_one_lsb_not_two():
    assert trim_code(0.536 + LSB_V) == 33
    assert trim_code(0.536 + 2 * LSB_V) == 34


def test_reading_taken_at_another_code():
    assert trim_code(0.536 + 3 * LSB_V, code_read=40) == 43


def test_second_pass_corrects_a_dac_step_larger_than_the_lsb():
    # The DAC steps 2.057 mV at slow_cold against the procedure's 2.0 mV. A die 30.55 steps high
    # keeps 2.7 mV after the first pass, and a second reading at its new code brings it within
    # half of the real step.
    def output(code):
        return nominal_output(37) + 61.1e-3 - (code - 32) * 2.057e-3

    first = trim_code(output(32), 32)
    assert first == 63
    assert output(first) - nominal_output(37) == pytest.approx(-2.667e-3, abs=1e-6)
    second = trim_code(output(first), first)
    assert second == 62
    assert abs(output(second) - nominal_output(37)) <= 2.057e-3 / 2


def test_exact_half_step_takes_the_higher_code():
    assert trim_code(0.537) == 33
    assert trim_code(0.535) == 32
    assert trim_code(0.536 + 0.49 * LSB_V) == 32
    assert trim_code(0.536 + 0.51 * LSB_V) == 33
    assert trim_code(0.536 - 0.51 * LSB_V) == 31


def test_bath_moves_the_target():
    # 37.5 C is 540 mV on the nominal line, so 536 mV reads two steps low.
    assert trim_code(0.540, bath_degc=37.5) == 32
    assert trim_code(0.536, bath_degc=37.5) == 30
    assert trim_code(0.536, bath_degc=36.0) == 36


@pytest.mark.parametrize("bath", [34.9, 39.1, "warm", math.nan, True, None])
def test_bad_bath_fails(bath):
    with pytest.raises(TrimError, match="bath"):
        trim_code(0.536, bath_degc=bath)


@pytest.mark.parametrize("offset_degc", [8.2, -8.3, 40.0])
def test_outside_trim_range_fails(offset_degc):
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_code(nominal_output(37 + offset_degc))


@pytest.mark.parametrize("huge", [1e308, -1e308, "1e308", 1e30])
def test_huge_reading_fails_cleanly(huge):
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_code(huge)


@pytest.mark.parametrize("garbled", ["", "0.5x", None, "nan", math.inf, float("nan"), [0.5], True])
def test_garbled_reading_fails(garbled):
    with pytest.raises(TrimError):
        trim_code(garbled)


def test_string_reading_is_read():
    assert trim_code("0.538") == 33


@pytest.mark.parametrize("code_read", [64, -1, 32.0, True, False, "32", None])
def test_bad_code_read_fails(code_read):
    with pytest.raises(TrimError, match="code"):
        trim_code(0.536, code_read=code_read)


# DIGITAL MODE
# At Nc = 960 one count is exactly one 0.25 C step of the 240 C span.

def test_nominal_count_points():
    assert nominal_count_ratio(37) == pytest.approx(0.55)
    assert nominal_count_ratio(-20) == pytest.approx(75 / 240)
    assert count_degc(528, 960) == pytest.approx(37.0)
    assert count_degc(9011, 16384) == pytest.approx(36.997, abs=1e-3)


@pytest.mark.parametrize("count, code", [(528, 32), (529, 33), (527, 31), (532, 36), (524, 28), (530, 34)])
def test_known_counts(count, code):
    # A part that counts high needs more bleed current, so a higher code.
    assert trim_count(count, 960) == code


def test_count_taken_at_another_code():
    assert trim_count(531, 960, code_read=40) == 43


def test_count_bath_moves_the_target():
    assert trim_count(528, 960, bath_degc=36.5) == 34


@pytest.mark.parametrize("count", [-1, 961, 528.0, 5.5, "528", True, None])
def test_impossible_count_fails(count):
    with pytest.raises(TrimError, match="count"):
        trim_count(count, 960)


@pytest.mark.parametrize("nc", [63, 2 ** 16 + 1, 1024.0, None, False])
def test_impossible_nc_fails(nc):
    with pytest.raises(TrimError, match="Nc"):
        trim_count(10, nc)


def test_count_outside_trim_range_fails():
    with pytest.raises(TrimError, match="outside the trim range"):
        trim_count(960, 960)


# COMMAND

def test_known_readings_give_known_codes(capsys):
    status, out, err = run(capsys, "--bath", 37, CASES / "trim_known.csv")
    assert status == 0 and err == ""
    assert codes_of(out) == {"K01": 32, "K02": 33, "K03": 29, "K04": 33, "K05": 32, "K06": 32, "K07": 33,
                             "K08": 40, "K09": 23, "K10": 24}


def test_codes_go_to_the_output_file(capsys, tmp_path):
    target = tmp_path / "codes.csv"
    status, out, _ = run(capsys, "--bath", "37.5", CASES / "trim_known.csv", "-o", target)
    assert status == 0 and out == ""
    codes = codes_of(target.read_text())
    assert codes["K01"] == 30 and codes["K02"] == 31


def test_good_rows_kept_and_bad_rows_named(capsys, tmp_path):
    target = tmp_path / "codes.csv"
    status, _, err = run(capsys, "--bath", 37, CASES / "trim_mixed.csv", "-o", target)
    assert status == 1
    assert codes_of(target.read_text()) == {"A01": 32, "A08": 33, "A12": 29}
    path = CASES / "trim_mixed.csv"
    for line, die, says in [(3, "A02", "not a number"), (4, "A03", "code_read '32.0'"), (5, "A04", "code_read 'True'"),
                            (6, "A05", "outside the trim range"), (7, "A06", "no reading_mv"),
                            (9, "A07", "outside the trim range"), (11, "A09", "2 fields"), (12, "A01", "line 2"),
                            (14, "A10", "not a finite"), (15, "A11", "code"), ]:
        assert f"{path}:{line}: die {die}: " in err and says in err.split(f"{path}:{line}: die {die}: ")[1].splitlines()[0]
    assert f"{path}:13: no die" in err
    assert "3 dies trimmed, 11 rows refused" in err


def test_bath_of_each_row(capsys):
    status, out, err = run(capsys, CASES / "trim_bath.csv")
    assert status == 1
    assert codes_of(out) == {"B01": 32, "B02": 30, "B03": 36}
    assert "trim_bath.csv:5: die B04: the bath at 40 C" in err
    assert "trim_bath.csv:6: die B05: the bath temperature 'warm'" in err
    assert "trim_bath.csv:7: die B06: no bath_degc" in err


@pytest.mark.parametrize("argv", [["trim_bath.csv", "--bath", "37"], ["trim_known.csv"]])
def test_bath_given_exactly_once(capsys, argv):
    status, _, err = run(capsys, CASES / argv[0], *argv[1:])
    assert status == 2 and "--bath" in err


@pytest.mark.parametrize("name, says", [("no_such_file.csv", "cannot read"), ("trim_empty.csv", "is empty"),
                                        ("trim_header_only.csv", "no readings"), ("trim_bad_header.csv", "header")])
def test_unusable_file_fails(capsys, name, says):
    status, out, err = run(capsys, "--bath", 37, CASES / name)
    assert status == 2 and out == ""
    assert says in err


@pytest.mark.parametrize("bath", ["40", "x", "inf"])
def test_bad_bath_option_fails(capsys, bath):
    with pytest.raises(SystemExit) as stop:
        main(["--bath", bath, str(CASES / "trim_known.csv")])
    assert stop.value.code == 2
    assert "--bath" in capsys.readouterr().err


def test_help_prints_usage():
    done = subprocess.run([sys.executable, "-m", "trim", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.startswith("usage: python3 -m trim") and "reading_mv" in done.stdout


def test_no_arguments_fail():
    done = subprocess.run([sys.executable, "-m", "trim"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "usage:" in done.stderr


def test_byte_order_mark_is_read(capsys):
    assert (CASES / "trim_bom.csv").read_bytes().startswith(b"\xef\xbb\xbf")
    status, out, err = run(capsys, "--bath", 37, CASES / "trim_bom.csv")
    assert status == 0 and err == ""
    assert codes_of(out) == {"M01": 32, "M02": 33}


def test_counts_give_digital_codes(capsys):
    status, out, err = run(capsys, "--bath", 37, "--nc", 960, CASES / "trim_counts.csv")
    assert status == 1
    assert codes_of(out) == {}
    assert codes_of(out, "digital") == {"C01": 32, "C02": 33, "C03": 28, "C04": 34, "C05": 40}
    path = CASES / "trim_counts.csv"
    for line, die, says in [(7, "C06", "count '-3'"), (8, "C07", "count 961"), (9, "C08", "count '528.0'"),
                            (10, "C09", "no count"), (11, "C10", "count 'many'"), (12, "C11", "outside the trim range")]:
        assert f"{path}:{line}: die {die}: " in err and says in err.split(f"{path}:{line}: die {die}: ")[1].splitlines()[0]
    assert "5 dies trimmed, 6 rows refused" in err


def test_both_modes_give_a_code_each(capsys):
    status, out, err = run(capsys, "--nc", 960, CASES / "trim_both.csv")
    assert status == 1
    assert codes_of(out) == {"D01": 32, "D02": 33}
    assert codes_of(out, "digital") == {"D01": 32, "D02": 28}
    assert "trim_both.csv:4: die D03: no count" in err


@pytest.mark.parametrize("argv, says", [(["trim_counts.csv"], "--nc must be given"),
                                        (["trim_known.csv", "--nc", "960"], "--nc must not be given")])
def test_nc_given_exactly_when_counts_are(capsys, argv, says):
    status, out, err = run(capsys, "--bath", 37, CASES / argv[0], *argv[1:])
    assert status == 2 and out == "" and says in err


@pytest.mark.parametrize("nc", ["63", "65537", "1e3", "x"])
def test_bad_nc_option_fails(capsys, nc):
    with pytest.raises(SystemExit) as stop:
        main(["--bath", "37", "--nc", nc, str(CASES / "trim_counts.csv")])
    assert stop.value.code == 2
    assert "--nc" in capsys.readouterr().err
