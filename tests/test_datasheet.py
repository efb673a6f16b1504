"""Datasheet table tests"""

import pytest

from ellna import datasheet
from ellna.reader import MeasurementError


@pytest.mark.parametrize("order", [(12.9, 13.4), (13.4, 12.9)])
def test_worst_sample_follows_the_limit(order):
    found = {"tt_1v80_27": 13.0, "tt_1v80_27 sample 1": order[0], "tt_1v80_27 sample 2": order[1],
             "ss_1v62_m40 sample 1": 11.0}
    print(found)
    assert datasheet.corner_cell(found, "tt_1v80_27", min) == "13.00, samples 12.90"
    assert datasheet.corner_cell(found, "tt_1v80_27", max) == "13.00, samples 13.40"
    assert datasheet.corner_cell(found, "ff_1v98_85", max) == "not run"


def test_row_at_several_codes_reads_the_mid_code():
    found = {"tt_1v80_27 code=0.0": 21.4, "tt_1v80_27 code=8.0": 22.2, "tt_1v80_27 code=15.0": 23.0}
    assert datasheet.corner_cell(found, "tt_1v80_27", max) == "22.20"
    found.pop("tt_1v80_27 code=8.0")
    with pytest.raises(MeasurementError, match="mid code"):
        datasheet.corner_cell(found, "tt_1v80_27", max)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\niip3,tt_1v80_27,-10.61,dBm,schematic\n")
    assert datasheet.read_values(path) == {"iip3": {"tt_1v80_27": -10.61}}
    path.write_text("row,where,value,unit,netlist\niip3,tt_1v80_27,-10.6x,dBm,schematic\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError, match="no values"):
        datasheet.read_values(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.read_values(tmp_path / "missing.csv")


def test_area_is_read_from_the_drawing_report(tmp_path):
    path = tmp_path / "size.txt"
    path.write_text("ellna_lna1: 200.6 x 149.5 um, 29988 um2, written to build/gds/ellna_lna1.gds\n")
    assert datasheet.area(path) == (200.6, 149.5, 29988)
    path.write_text("ellna_lna1: written\n")
    with pytest.raises(MeasurementError, match="no size"):
        datasheet.area(path)


def test_two_sided_row_gives_the_sample_range():
    found = {"tt_1v80_27 sample 1": 7.0, "tt_1v80_27 sample 2": 3.0, "tt_1v80_27 sample 3": 5.0}
    assert datasheet.corner_cell(found, "tt_1v80_27", None, "code") == "samples 3 to 7"
