"""Trim picker tests"""

import pytest

from conftest import CASES, parse_figures, run_cli
from ellna.reader import MeasurementError
from ellna.trim import parse_log, pick

RISING = [10.12, 10.61, 10.95, 11.48, 11.83, 12.21, 12.64, 12.90,
          13.31, 13.58, 13.97, 14.42, 14.71, 15.05, 15.52, 15.80]


def test_rising_log():
    readings = parse_log(CASES / "trim_rising.log")
    assert readings == dict(enumerate(RISING))
    # 12.90 at code 7 is 0.10 dB off, 13.31 at code 8 is 0.31 dB off
    assert pick(readings) == 7


def test_falling_log():
    readings = parse_log(CASES / "trim_falling.log")
    assert readings == {code: RISING[15 - code] for code in range(16)}
    assert pick(readings) == 8


def test_pick_follows_values():
    readings = {code: value for code, value in enumerate(RISING)}
    print(f"rising pick {pick(readings)}, target 14.5 pick {pick(readings, 14.5)}")
    assert pick(readings, target=14.5) == 11
    assert pick(readings, target=9.0) == 0
    assert pick(readings, target=20.0) == 15
    shuffled = {3: 13.4, 9: 12.1, 0: 14.8, 12: 12.95, 5: 13.06}
    assert pick(shuffled) == 12


def test_tie_picks_lower_code():
    # codes 3 (13.15) and 10 (12.85) are both 0.15 dB off, code 10 is logged first
    readings = parse_log(CASES / "trim_tie.log")
    assert pick(readings) == 3
    assert pick({4: 12.5, 2: 13.5}) == 2
    assert pick({2: 12.5, 4: 13.5}) == 2


@pytest.mark.parametrize("name, message", [
    ("missing_code.log", "missing code"),
    ("repeated_code.log", "repeated"),
    ("non_numeric.log", "not a number"),
    ("truncated.log", "field"),
    ("empty.log", "no readings"),
    ("out_of_range.log", "outside"),
    ("does_not_exist.log", "cannot read"),
])
def test_bad_logs_raise(name, message):
    print(f"parsing {name}")
    with pytest.raises(MeasurementError, match=message):
        parse_log(CASES / name)


def test_pick_needs_readings():
    with pytest.raises(MeasurementError):
        pick({})


def test_cli():
    result = run_cli("ellna.trim", CASES / "trim_falling.log")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 8", "s21_1g5_db = 12.9000"]
    assert parse_figures(run_cli("ellna.trim", CASES / "trim_tie.log").stdout) == {
        "code": 3, "s21_1g5_db": 13.15}


@pytest.mark.parametrize("name", ["does_not_exist.log", "missing_code.log", "repeated_code.log",
                                  "non_numeric.log", "truncated.log", "empty.log",
                                  "out_of_range.log"])
def test_cli_bad_log(name):
    result = run_cli("ellna.trim", CASES / name)
    assert result.returncode != 0
    assert "code =" not in result.stdout
