"""Crossing table tests"""

import shutil

import pytest

from conftest import CASES
from ellna.crossings import bench_table, main, read_values
from ellna.reader import MeasurementError

CORNERS = ["ss_lowrc_1v62_85", "fs_1v62_m40"]


def test_values_are_read():
    values = read_values(CASES / "crossing_values.csv")
    print(values)
    assert values["s21_1g5"] == (9.7931, "dB", "schematic")
    assert values["trim_reach_crossings"] == (15.0, "", "schematic")


@pytest.mark.parametrize("name, message", [
    ("crossing_values_garbled.csv", "not a number"),
    ("does_not_exist.csv", "cannot read"),
    ("empty.txt", "header"),
    ("non_numeric.txt", "header"),
])
def test_bad_values_raise(name, message):
    print(f"reading {name}")
    with pytest.raises(MeasurementError, match=message):
        read_values(CASES / name)


def test_table_marks_missing_runs(tmp_path):
    (tmp_path / "trim" / CORNERS[0]).mkdir(parents=True)
    shutil.copy(CASES / "crossing_values.csv", tmp_path / "trim" / CORNERS[0] / "values.csv")
    table, problems = bench_table("trim", tmp_path, CORNERS)
    print(table)
    assert "| s21_1g5 | dB | 9.793 | no run |" in table
    assert "| trim_reach_crossings |  | 15 | no run |" in table
    assert len(problems) == 1 and "fs_1v62_m40" in problems[0]
    assert "| signoff sim exit status | | unknown | unknown |" in table
    (tmp_path / "trim" / CORNERS[0] / "exit").write_text("1\n")
    assert "| signoff sim exit status | | 1 | unknown |" in bench_table("trim", tmp_path, CORNERS)[0]


def test_cli(tmp_path, capsys):
    for corner in CORNERS:
        (tmp_path / "trim" / corner).mkdir(parents=True)
        shutil.copy(CASES / "crossing_values.csv", tmp_path / "trim" / corner / "values.csv")
    assert main([str(tmp_path), "--benches", "trim", "--corners", *CORNERS]) == 0
    assert "| nf | dB | 5.031 | 5.031 |" in capsys.readouterr().out

    # a garbled run and a bench that never ran both fail the collection
    shutil.copy(CASES / "crossing_values_garbled.csv", tmp_path / "trim" / CORNERS[1] / "values.csv")
    assert main([str(tmp_path), "--benches", "trim", "--corners", *CORNERS]) == 1
    assert main([str(tmp_path), "--benches", "stability", "--corners", *CORNERS]) == 1
    assert "no run" in capsys.readouterr().out
