"""ngspice output reader tests"""

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from ellna.reader import MeasurementError, read_operating_point, read_wrdata


def test_real_and_complex_columns(tmp_path):
    path = write_wrdata(tmp_path / "mixed.txt", "frequency", [1e9, 2e9], {
        "s_2_1": np.array([0.5 + 0.25j, -0.125 - 1j]),
        "inoise_spectrum": np.array([1e-9, 2e-9]),
    })
    data = read_wrdata(path)
    print(f"read {data.names}")
    assert data.scale_name == "frequency"
    np.testing.assert_array_equal(data.scale, [1e9, 2e9])
    np.testing.assert_array_equal(data.vector("S_2_1"), [0.5 + 0.25j, -0.125 - 1j])
    assert not np.iscomplexobj(data.vector("inoise_spectrum"))
    np.testing.assert_array_equal(data.vector("inoise_spectrum"), [1e-9, 2e-9])


def test_ngspice_sp_output(ngspice):
    data = read_wrdata(ngspice(CASES / "unequal_sp.sp", "unequal_sp.txt"))
    print(f"read {data.scale.size} points of {data.names}")
    assert data.names == ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    np.testing.assert_allclose(data.vector("s_1_1"), -1 / 7, atol=1e-8)
    np.testing.assert_allclose(data.vector("s_2_2"), 3 / 7, atol=1e-8)


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("short_row.txt", "columns"),
    ("non_numeric.txt", "non-numeric"),
    ("non_increasing.txt", "does not increase"),
])
def test_bad_files_raise(name, message):
    print(f"reading {name}")
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


def test_missing_vector_raises():
    data = read_wrdata(CASES / "no_s22.txt")
    with pytest.raises(MeasurementError, match="s_2_2"):
        data.vector("s_2_2")


def test_repeated_scale_raises(tmp_path):
    # without wr_singlescale every vector carries its own scale column
    path = tmp_path / "multiscale.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_wrdata(path)


def test_not_finite_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 1\n 1 nan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read_wrdata(path)


def test_measurement_error_is_value_error():
    assert issubclass(MeasurementError, ValueError)


def test_operating_point_of_a_divider(ngspice):
    voltages = read_operating_point(ngspice(CASES / "divider_op.sp", "divider_op.raw"))
    print(voltages)
    assert voltages == {"in": pytest.approx(3.0), "x1.mid": pytest.approx(2.0), "i(v1)": pytest.approx(-1e-3)}


OP_RAW = """Title: divider
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(in)\tvoltage
\t1\tv(x1.mid)\tvoltage
Values:
 0\t3.0e+00
\t2.0e+00
"""


@pytest.mark.parametrize("text, message", [
    (OP_RAW.replace("Values:\n", ""), "no Variables and Values"),
    (OP_RAW.replace("Operating Point", "AC Analysis"), "not an operating point"),
    (OP_RAW.replace("No. Points: 1", "No. Points: 2"), "2 points"),
    (OP_RAW.replace("No. Variables: 2", "No. Variables: 3"), "counts 3 variables"),
    (OP_RAW.replace("\t2.0e+00\n", ""), "holds 1 values"),
    (OP_RAW.replace("2.0e+00", "2.0e+0x"), "not a number"),
    (OP_RAW.replace("2.0e+00", "nan"), "not finite"),
    (OP_RAW.replace("\t1\tv(x1.mid)", "\t1 v(x1.mid) extra"), "not 'INDEX NAME TYPE'"),
    (OP_RAW.replace("No. Variables: 2\n", ""), "no count"),
])
def test_garbled_operating_point_fails(tmp_path, text, message):
    clean, path = tmp_path / "clean.raw", tmp_path / "op.raw"
    clean.write_text(OP_RAW)
    path.write_text(text)
    assert read_operating_point(clean) == {"in": 3.0, "x1.mid": 2.0}
    with pytest.raises(MeasurementError, match=message):
        read_operating_point(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        read_operating_point(tmp_path / "missing.raw")
