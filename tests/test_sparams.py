"""S-parameter band figure tests"""

import math

import numpy as np
import pytest

from conftest import CASES, parse_figures, run_cli, write_wrdata
from ellna.reader import MeasurementError
from ellna.sparams import FIGURES, band_figures, read_sparams


def db(value):
    return 20 * math.log10(abs(value))


# Unequal two-port: 50 ohm shunt at port 1, 100 ohm series to port 2, 50 ohm ports.
# Into port 1: 50 || (100 + 50) = 37.5 ohm, S11 = (37.5 - 50) / 87.5 = -1/7.
# Into port 2: 100 + 50 || 50 = 125 ohm, S22 = (125 - 50) / 175 = 3/7.
# A 2 V EMF at port 1 gives 2 * 37.5 / 87.5 = 6/7 V there, and the 100/50
# divider leaves 2/7 V at port 2, so S21 = 2 * V2 / EMF = 2/7.
UNEQUAL_S11 = -1 / 7
UNEQUAL_S22 = 3 / 7
UNEQUAL_S21 = 2 / 7


def test_pad(ngspice):
    figures = band_figures(*read_sparams(ngspice(CASES / "pad_sp.sp", "pad_sp.txt")))
    print(f"pad: {figures}")
    assert figures["s21_min_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["s21_1g5_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["s21_0g4_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["flatness_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["s21_droop_0g4_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["s11_max_db"] < -60
    assert figures["s22_max_db"] < -60
    assert figures["s11_0g4_db"] < -60
    assert figures["s12_1g5_db"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(-6.0, abs=1e-3)


def test_unequal_two_port(ngspice):
    figures = band_figures(*read_sparams(ngspice(CASES / "unequal_sp.sp", "unequal_sp.txt")))
    print(f"unequal: {figures}")
    assert figures["s11_max_db"] == pytest.approx(db(UNEQUAL_S11), abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(db(UNEQUAL_S22), abs=1e-3)
    assert figures["s11_0g4_db"] == pytest.approx(db(UNEQUAL_S11), abs=1e-3)
    assert figures["s21_1g5_db"] == pytest.approx(db(UNEQUAL_S21), abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(db(UNEQUAL_S21), abs=1e-3)
    # the network is passive and reciprocal, so S12 equals S21
    assert figures["s12_1g5_db"] == pytest.approx(db(UNEQUAL_S21), abs=1e-3)


def test_port_mapping_of_reader(tmp_path):
    freq = np.array([0.3e9, 1.5e9, 2.6e9])
    one = np.ones(3)
    path = write_wrdata(tmp_path / "active.txt", "frequency", freq, {
        "s_1_1": 0.2 * one + 0j, "s_2_1": 4.0 * one + 0j,
        "s_1_2": 0.05j * one, "s_2_2": -0.3 * one + 0j})
    _, s = read_sparams(path)
    np.testing.assert_allclose(s[1], [[0.2, 0.05j], [4.0, -0.3]])
    figures = band_figures(freq, s)
    assert figures["s21_1g5_db"] == pytest.approx(db(4.0), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(db(0.2), abs=1e-6)
    assert figures["s12_1g5_db"] == pytest.approx(db(0.05), abs=1e-6)
    assert figures["s12_max_db"] == pytest.approx(db(0.05), abs=1e-6)
    assert figures["s22_max_db"] == pytest.approx(db(0.3), abs=1e-6)


def synthetic_sweep():
    """S21 rising linearly in dB from 10 dB at 0.4 GHz to 14 dB at 2.5 GHz.

    The sweep runs past both band edges and hits neither the edges nor 1.5 GHz.
    """
    freq = np.arange(0.33e9, 2.62e9, 0.07e9)
    s21_db = 10 + 4 * (freq - 0.4e9) / 2.1e9
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(-1j * freq / 1e9)
    s[:, 0, 1] = 0.01
    s[:, 0, 0] = np.where(freq < 0.4e9, 0.9, 0.1)
    s[:, 1, 1] = np.where(freq > 2.5e9, 0.9, 0.2)
    return freq, s


def test_synthetic_flatness_and_droop():
    figures = band_figures(*synthetic_sweep())
    print(f"synthetic: {figures}")
    mid = 10 + 4 * 1.1 / 2.1
    assert figures["flatness_db"] == pytest.approx(2.0, abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s21_0g4_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s21_1g5_db"] == pytest.approx(mid, abs=1e-9)
    assert figures["s21_droop_0g4_db"] == pytest.approx(mid - 10.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(db(0.1), abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(db(0.2), abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.5e9, 2.6e9), (0.3e9, 2.4e9)])
def test_sweep_must_cover_band(low, high):
    freq = np.linspace(low, high, 11)
    s = np.full((freq.size, 2, 2), 0.5 + 0j)
    with pytest.raises(MeasurementError, match="does not cover"):
        band_figures(freq, s)


def test_wrong_shape_raises():
    freq = np.linspace(0.3e9, 2.6e9, 5)
    with pytest.raises(MeasurementError):
        band_figures(freq, np.zeros((5, 2)))


def test_cli(ngspice):
    result = run_cli("ellna.sparams", ngspice(CASES / "unequal_sp.sp", "unequal_sp.txt"))
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == list(FIGURES)
    assert figures["s11_max_db"] == pytest.approx(db(UNEQUAL_S11), abs=1e-4)
    assert figures["s22_max_db"] == pytest.approx(db(UNEQUAL_S22), abs=1e-4)
    assert figures["s21_1g5_db"] == pytest.approx(db(UNEQUAL_S21), abs=1e-4)
    assert "s21_1g5_db = -10.8814" in result.stdout


@pytest.mark.parametrize("name", [
    "does_not_exist.txt", "empty.txt", "short_row.txt", "non_numeric.txt",
    "non_increasing.txt", "no_s22.txt", "narrow_sp.txt"])
def test_cli_bad_input(name):
    result = run_cli("ellna.sparams", CASES / name)
    assert result.returncode != 0
    assert "=" not in result.stdout
