"""Run record tests"""

import pytest

from ellna import records
from ellna.reader import MeasurementError

LOG = """model: tt_1v80_27: ngspice model_band.sp
code = 4
s21_error_db = 0.0019
iip3_dbm = -10.6109
"""


def test_figures_are_read(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    figures = records.read_figures(tmp_path)
    print(figures)
    assert figures == {"code": 4.0, "s21_error_db": 0.0019, "iip3_dbm": -10.6109}


@pytest.mark.parametrize("text, message", [
    ("model: ngspice failed on model_band.sp\n", "no figures"),
    (LOG.replace("-10.6109", "-10.6x09"), "not a number"),
    (LOG.replace("-10.6109", "nan"), "not finite"),
])
def test_unfinished_or_garbled_log_fails(tmp_path, text, message):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        records.read_figures(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        records.read_figures(tmp_path)


def test_card_needs_every_parameter(tmp_path):
    values = " ".join(f"{name}=1" for name in records.PARAMETER_ORDER)
    (tmp_path / "ellna.card").write_text(f".model ellna_card ellna_model {values}\n")
    assert records.read_card(tmp_path)["c3"] == 1.0
    (tmp_path / "ellna.card").write_text(f".model ellna_card ellna_model {values.replace('c3=1 ', '')}\n")
    with pytest.raises(MeasurementError, match="no c3"):
        records.read_card(tmp_path)
    (tmp_path / "ellna.card").write_text(f".model other ellna_model {values}\n")
    with pytest.raises(MeasurementError, match="not a card"):
        records.read_card(tmp_path)
