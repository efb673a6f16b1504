"""Two-tone intercept tests"""

import math

import numpy as np
import pytest

from conftest import CASES, parse_figures, run_cli, write_wrdata
from ellna.iip3 import dbm, fit_frequencies, two_tone
from ellna.reader import MeasurementError

F1, F2 = 1.5e9, 1.52e9
A1, A3 = 4.5, -760.0
BACKOFF_DB = 30.0


def uneven_time(stop=120e-9, seed=5):
    """Time steps between 1/100 and 1/40 of a period, like an ngspice run."""
    rng = np.random.default_rng(seed)
    period = 1 / max(F1, F2)
    steps = rng.uniform(period / 100, period / 40, int(stop / period * 100))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def closed_form_dbm(a1, a3):
    """IIP3 of y = a1 x + a3 x^3 as available power from 50 ohm."""
    amplitude_squared = 4 / 3 * abs(a1 / a3)
    return 10 * math.log10(amplitude_squared / (2 * 50) / 1e-3)


def emf_for(pin_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_record(a1, a3, f1=F1, f2=F2, pin_dbm=None, stop=120e-9):
    """Two equal tones from 50 ohm into a matched cubic, output across 50 ohm."""
    if pin_dbm is None:
        pin_dbm = closed_form_dbm(A1, A3) - BACKOFF_DB
    t = uneven_time(stop)
    source = emf_for(pin_dbm) * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 0.7))
    x = source / 2
    return t, source, a1 * x + a3 * x ** 3


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_closed_form(f1, f2, a3):
    t, source, output = cubic_record(A1, a3, f1, f2)
    result = two_tone(t, source, output, f1, f2)
    expected = closed_form_dbm(A1, a3)
    print(f"tones {f1:g}, {f2:g} Hz, a3 {a3:g}: iip3 {result.iip3_dbm:.4f} dBm, "
          f"closed form {expected:.4f} dBm, gain {result.gain_db:.4f} dB")
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)
    assert result.iip3_lower_dbm == pytest.approx(result.iip3_upper_dbm, abs=0.01)
    assert result.gain_db == pytest.approx(20 * math.log10(A1), abs=0.05)
    assert result.oip3_dbm == pytest.approx(expected + 20 * math.log10(A1), abs=0.1)
    assert result.pin_dbm == pytest.approx(expected - BACKOFF_DB, abs=1e-3)
    assert result.im3_lower_dbc == pytest.approx(-2 * BACKOFF_DB, abs=0.2)


def test_factor_of_two_is_seen():
    expected = closed_form_dbm(A1, A3)
    t, source, output = cubic_record(2 * A1, A3)
    doubled_a1 = two_tone(t, source, output, F1, F2).iip3_dbm
    t, source, output = cubic_record(A1, 2 * A3)
    doubled_a3 = two_tone(t, source, output, F1, F2).iip3_dbm
    print(f"a1 doubled {doubled_a1 - expected:+.3f} dB, a3 doubled {doubled_a3 - expected:+.3f} dB")
    assert doubled_a1 - expected == pytest.approx(10 * math.log10(2), abs=0.1)
    assert doubled_a3 - expected == pytest.approx(-10 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_worse_product_is_taken(f1, f2, worse):
    # tones of 0.1 V out, one product at -40 dBc and the other at -52 dBc
    pin_dbm = -35.0
    tone, strong, weak = 0.1, 1e-3, 2.5e-4
    lower, upper = (strong, weak) if worse == "lower" else (weak, strong)
    low, high = sorted((f1, f2))
    t = uneven_time()
    source = emf_for(pin_dbm) * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    output = (tone * np.cos(2 * np.pi * f1 * t + 0.3) + tone * np.cos(2 * np.pi * f2 * t + 1.1)
              + lower * np.cos(2 * np.pi * (2 * low - high) * t + 2.0)
              + upper * np.cos(2 * np.pi * (2 * high - low) * t - 0.4))
    result = two_tone(t, source, output, f1, f2)
    pout = dbm(tone, 50)
    expected_lower = pin_dbm + (pout - dbm(lower, 50)) / 2
    expected_upper = pin_dbm + (pout - dbm(upper, 50)) / 2
    print(f"{worse} worse: lower {result.iip3_lower_dbm:.3f} dBm, upper {result.iip3_upper_dbm:.3f} dBm")
    assert result.iip3_lower_dbm == pytest.approx(expected_lower, abs=0.01)
    assert result.iip3_upper_dbm == pytest.approx(expected_upper, abs=0.01)
    assert result.worse == worse
    assert result.iip3_dbm == pytest.approx(pin_dbm + 20, abs=0.01)
    assert result.oip3_dbm == pytest.approx(pout + 20, abs=0.01)


def test_unsettled_or_impure_record_is_refused():
    t, source, output = cubic_record(A1, A3)

    # a gain that still creeps up by a few percent
    creeping = output * (1 + 0.05 * t / t[-1])
    with pytest.raises(MeasurementError, match="not settled"):
        two_tone(t, source, creeping, F1, F2)

    # a seventh-order product, which the fit does not hold
    spur = output + 1e-4 * np.cos(2 * np.pi * 1.58e9 * t)
    with pytest.raises(MeasurementError, match="more than the two tones"):
        two_tone(t, source, spur, F1, F2)

    # a linear stage has no intercept
    with pytest.raises(MeasurementError, match="IM3"):
        two_tone(t, source, A1 * source / 2, F1, F2)


def test_bad_records_raise():
    t, source, output = cubic_record(A1, A3, stop=80e-9)
    print("record of 80 ns against two windows of 50 ns")
    with pytest.raises(MeasurementError, match="shorter than two windows"):
        two_tone(t, source, output, F1, F2)
    t, source, output = cubic_record(A1, A3)
    with pytest.raises(MeasurementError, match="too coarse"):
        two_tone(t[::8], source[::8], output[::8], F1, F2)
    with pytest.raises(MeasurementError):
        two_tone(t, source, output[:-5], F1, F2)
    with pytest.raises(MeasurementError):
        two_tone(t[::-1], source, output, F1, F2)
    with pytest.raises(MeasurementError, match="different"):
        two_tone(t, source, output, F1, F1)
    with pytest.raises(MeasurementError):
        fit_frequencies(1e9, 3e9, 50e-9)


def test_cli(tmp_path):
    t, source, output = cubic_record(A1, A3)
    path = write_wrdata(tmp_path / "twotone.dat", "time", t, {"v(source)": source, "v(rfout)": output})
    arguments = ["--f1", F1, "--f2", F2, "--source", "v(source)", "--output", "v(rfout)"]
    result = run_cli("ellna.iip3", path, *arguments)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["iip3_dbm"] == pytest.approx(closed_form_dbm(A1, A3), abs=0.1)

    # a missing, garbled or short record, and a missing vector
    short = write_wrdata(tmp_path / "short.dat", "time", t[:3000],
                         {"v(source)": source[:3000], "v(rfout)": output[:3000]})
    for bad in (tmp_path / "missing.dat", CASES / "garbled_tran.txt", CASES / "empty.txt", short):
        result = run_cli("ellna.iip3", bad, *arguments)
        assert result.returncode != 0
        assert "iip3_dbm" not in result.stdout
    result = run_cli("ellna.iip3", path, *arguments[:-1], "v(out)")
    assert result.returncode != 0
