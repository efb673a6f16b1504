"""Trim picker tests"""

import re

import pytest

from conftest import CASES, parse_figures, run_cli
from ellna.reader import MeasurementError
from ellna.trim import check_monotonic, check_span, parse_log, pick, trim_code, write_log

RISING = [10.12, 10.61, 10.95, 11.48, 11.83, 12.21, 12.64, 12.90,
          13.31, 13.58, 13.97, 14.42, 14.71, 15.05, 15.52, 15.80]

GARBLED = [
    ("missing_code.log", "missing code"),
    ("repeated_code.log", "repeated"),
    ("non_numeric.log", "not a number"),
    ("truncated.log", "field"),
    ("empty.log", "no readings"),
    ("out_of_range.log", "outside"),
    ("does_not_exist.log", "cannot read"),
    ("trim_tie.log", "not monotonic"),
    ("code_underscore.log", "not plain decimal"),
    ("code_plus.log", "not plain decimal"),
    ("code_hex.log", "field"),
    ("code_fullwidth.log", "not ASCII"),
    ("code_devanagari.log", "not ASCII"),
    ("reading_nan.log", "not a number"),
    ("reading_exponent.log", "not a number"),
    ("reading_plus.log", "not a number"),
    ("reading_integer.log", "not a number"),
    ("reading_fullwidth.log", "not ASCII"),
    ("tab_separated.log", "field"),
    ("latin1_byte.log", "byte 0xb0 is not ASCII"),
    ("flat_sweep.log", "both read 13.0200"),
    ("zigzag_sweep.log", "turns at code 11"),
    ("cut_last_number.log", "cut short"),
    ("wrong_count.log", "counts 15 readings"),
    ("after_closing.log", "after the closing line"),
    ("no_header.log", "is not the header"),
    ("header_s11.log", "header names s11, the tester reads s21"),
    ("header_2g5.log", "header names 2.5 GHz, the tester reads at 1.5 GHz"),
    ("header_linear.log", "header names unit lin, the tester reads db"),
    ("reading_huge.log", "1000000.0 dB is outside -60 to 40 dB"),
    ("stuck_trim.log", "spans 0.0015 dB .* the trim does not act"),
]

BINNED = [
    ("binned_low.log", 15, "the nearest is code 15 at 10.4900 dB"),
    ("binned_high.log", 15, "the nearest is code 15 at 14.0200 dB"),
]


def test_rising_log():
    readings = parse_log(CASES / "trim_rising.log")
    assert readings == dict(enumerate(RISING))
    # 12.90 at code 7 is 0.10 dB off, 13.31 at code 8 is 0.31 dB off
    assert pick(readings) == 7


def test_falling_log():
    readings = parse_log(CASES / "trim_falling.log")
    assert readings == {code: RISING[15 - code] for code in range(16)}
    assert pick(readings) == 8


@pytest.mark.parametrize("name, code", [("crlf_rising.log", 7), ("crlf_falling.log", 8)])
def test_crlf_log_reads_as_lf(name, code):
    readings = parse_log(CASES / name)
    print(f"{name}: code {trim_code(readings)}")
    assert sorted(readings.values()) == RISING
    assert trim_code(readings) == code
    result = run_cli("ellna.trim", CASES / name)
    assert result.returncode == 0
    assert parse_figures(result.stdout)["code"] == code


@pytest.mark.parametrize("name, nearest, message", BINNED)
def test_part_out_of_window_is_binned(name, nearest, message):
    readings = parse_log(CASES / name)
    assert pick(readings) == nearest
    with pytest.raises(MeasurementError, match=message):
        trim_code(readings)
    result = run_cli("ellna.trim", CASES / name)
    assert result.returncode != 0
    assert "code =" not in result.stdout
    assert result.stderr.startswith("error: part binned out")
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("edge, inside", [(12.25, True), (12.2499, False), (13.75, True), (13.7501, False)])
def test_window_edges(edge, inside):
    # every other code lies further from 13 dB, in a rising and in a falling sweep
    away = -0.3 if edge < 13 else 0.3
    rising = {code: edge + away * (15 - code) for code in range(16)} if away < 0 else \
        {code: edge + away * code for code in range(16)}
    falling = {code: rising[15 - code] for code in range(16)}
    for readings in (rising, falling):
        code = pick(readings)
        print(f"edge {edge}: nearest code {code} at {readings[code]:.4f} dB")
        assert readings[code] == edge
        if inside:
            assert trim_code(readings) == code
        else:
            with pytest.raises(MeasurementError, match="binned out"):
                trim_code(readings)


def test_span_check_in_both_orders():
    stuck = {code: 13.0 + 0.05 * code for code in range(16)}
    with pytest.raises(MeasurementError, match="does not act"):
        check_span(stuck)
    with pytest.raises(MeasurementError, match="does not act"):
        check_span({code: stuck[15 - code] for code in range(16)})
    check_span(dict(enumerate(RISING)))
    check_span({code: RISING[15 - code] for code in range(16)})


def test_pick_follows_values():
    readings = {code: value for code, value in enumerate(RISING)}
    print(f"rising pick {pick(readings)}, target 14.5 pick {pick(readings, 14.5)}")
    assert pick(readings, target=14.5) == 11
    assert pick(readings, target=9.0) == 0
    assert pick(readings, target=20.0) == 15
    shuffled = {3: 13.4, 9: 12.1, 0: 14.8, 12: 12.95, 5: 13.06}
    assert pick(shuffled) == 12


def test_tie_picks_lower_code():
    # rising: codes 7 (12.85) and 8 (13.15) are both 0.15 dB off, code 8 is logged first
    readings = parse_log(CASES / "trim_tie_rising.log")
    assert pick(readings) == 7
    # falling: codes 9 (13.20) and 10 (12.80) are both 0.20 dB off
    readings = parse_log(CASES / "trim_tie_falling.log")
    assert pick(readings) == 9
    assert pick({4: 12.5, 2: 13.5}) == 2
    assert pick({2: 12.5, 4: 13.5}) == 2


@pytest.mark.parametrize("name, message", GARBLED)
def test_bad_logs_raise(name, message):
    print(f"parsing {name}")
    with pytest.raises(MeasurementError, match=message):
        parse_log(CASES / name)


def test_sweep_must_be_monotonic():
    print("monotonic sweeps in both directions, then a flat step and a dip")
    check_monotonic(dict(enumerate(RISING)))
    check_monotonic({code: -value for code, value in enumerate(RISING)})
    with pytest.raises(MeasurementError, match="codes 3 and 4"):
        check_monotonic({2: 11.0, 3: 11.5, 4: 11.5, 5: 12.0})
    with pytest.raises(MeasurementError, match="turns at code 3"):
        check_monotonic({2: 13.0, 3: 12.5, 4: 12.9, 5: 12.0})


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_writer_round_trip(tmp_path, order):
    # ngspice echoes readings in exponent form, which the log must not carry
    values = RISING if order == "rising" else RISING[::-1]
    readings = {code: value + 1.234e-5 for code, value in enumerate(values)}
    path = write_log(tmp_path / "tester.log", readings)
    text = path.read_text()
    print(text.splitlines()[-1])
    assert text.endswith("# end 16 readings\n")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert all(re.fullmatch(r"[0-9]+ -?[0-9]+\.[0-9]{4}", line) for line in lines)
    assert parse_log(path) == pytest.approx({code: round(value, 4) for code, value in readings.items()})
    with pytest.raises(MeasurementError, match="not finite"):
        write_log(tmp_path / "bad.log", readings | {3: float("nan")})


def test_pick_needs_readings():
    with pytest.raises(MeasurementError):
        pick({})


def test_cli():
    result = run_cli("ellna.trim", CASES / "trim_falling.log")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 8", "s21_1g5_db = 12.9000"]
    assert parse_figures(run_cli("ellna.trim", CASES / "trim_tie_rising.log").stdout) == {
        "code": 7, "s21_1g5_db": 12.85}


@pytest.mark.parametrize("name", [name for name, _ in GARBLED])
def test_cli_bad_log(name):
    result = run_cli("ellna.trim", CASES / name)
    assert result.returncode != 0
    assert "code =" not in result.stdout
    assert result.stderr.startswith("error: ")
    assert len(result.stderr.splitlines()) == 1
    assert "Traceback" not in result.stderr
