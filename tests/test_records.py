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


COMPRESSION_LOG = """compression: ss_1v62_85: -40 dBm, gain 13.100 dB
code = 4
small_signal_gain_db = 13.1
p1db_in_dbm = -19.04
p1db_out_dbm = -6.94
s12_1g5_db = -41.26
s12_max_db = -36.5
"""


def test_compression_record_gives_every_corner(tmp_path):
    for corner, log in (("ss_1v62_85", COMPRESSION_LOG), ("tt_1v80_27", COMPRESSION_LOG.replace("-19.04", "-17.52"))):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(log)
    text = records.compression_record(tmp_path, "signoff sim runs/datasheet.toml compression --corner C", "commit x")
    print(text)
    assert "   * - ss_1v62_85\n     - 4\n     - 13.10\n     - -19.0\n     - -6.9\n     - -41.3\n     - -36.5" in text
    assert "   * - tt_1v80_27\n     - 4\n     - 13.10\n     - -17.5" in text


def test_compression_record_needs_every_figure(tmp_path):
    (tmp_path / "tt_1v80_27").mkdir()
    (tmp_path / "tt_1v80_27" / "command.log").write_text(COMPRESSION_LOG.replace("s12_max_db = -36.5\n", ""))
    with pytest.raises(MeasurementError, match="no s12_max_db"):
        records.compression_record(tmp_path, "command", "commit x")
    with pytest.raises(MeasurementError, match="no compression runs"):
        records.compression_record(tmp_path / "tt_1v80_27", "command", "commit x")
