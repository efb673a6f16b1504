"""Sine fit and tone gain tests"""

import math

import numpy as np
import pytest

from conftest import CASES, parse_figures, run_cli, write_wrdata
from ellna.reader import MeasurementError
from ellna.sinefit import fit_sine, gain_db, tone_gain

FREQ = 1.5e9


def uneven_time(stop=30e-9, seed=3):
    """Time steps between 1/200 and 1/40 of a period, like an ngspice run."""
    rng = np.random.default_rng(seed)
    period = 1 / FREQ
    steps = rng.uniform(period / 200, period / 40, int(stop * FREQ * 200))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def test_tone_on_uneven_grid():
    t = uneven_time()
    v = 0.3 + 0.137 * np.sin(2 * np.pi * FREQ * t + 0.9)
    fit = fit_sine(t, v, FREQ, periods=20)
    print(f"fit {fit}")
    assert fit.amplitude == pytest.approx(0.137, rel=1e-3)
    assert fit.phase == pytest.approx(0.9, abs=1e-3)
    assert fit.offset == pytest.approx(0.3, abs=1e-4)
    assert fit.residual < 1e-3


def test_only_the_last_periods_are_fitted():
    t = uneven_time()
    start = t[-1] - 20 / FREQ
    amplitude = np.where(t < start - 1 / FREQ, 1.0, 0.25)
    fit = fit_sine(t, amplitude * np.cos(2 * np.pi * FREQ * t), FREQ, periods=20)
    print(f"fit {fit}")
    assert fit.amplitude == pytest.approx(0.25, rel=1e-3)
    assert fit.residual < 0.01


def test_second_tone_is_rejected():
    # a ring at 2.05 GHz is no harmonic of the tone
    t = uneven_time()
    fundamental = 0.2 * np.sin(2 * np.pi * FREQ * t)
    distorted = fundamental + 0.02 * np.sin(2 * np.pi * 2.05e9 * t + 0.4)
    fit = fit_sine(t, distorted, FREQ)
    print(f"residual with a 10% second tone {fit.residual:.4f}")
    assert fit.residual > 0.03
    gain, _, _ = tone_gain(t, fundamental, distorted, FREQ)
    assert gain is None
    gain, _, _ = tone_gain(t, distorted, fundamental, FREQ)
    assert gain is None


def test_gain_of_known_pair():
    t = uneven_time()
    source = 0.1 * np.sin(2 * np.pi * FREQ * t)
    output = 0.15 * np.sin(2 * np.pi * FREQ * t + 2.0)
    gain, source_fit, output_fit = tone_gain(t, source, output, FREQ)
    print(f"gain {gain:.5f} dB")
    assert gain == pytest.approx(20 * math.log10(3), abs=1e-3)
    assert gain_db(0.1, 0.15) == pytest.approx(20 * math.log10(3), abs=1e-12)
    assert gain_db(0.2, 0.05) == pytest.approx(-6.0206, abs=1e-4)


def test_bad_inputs_raise():
    t = uneven_time(stop=5e-9)
    v = np.sin(2 * np.pi * FREQ * t)
    with pytest.raises(MeasurementError, match="shorter"):
        fit_sine(t, v, FREQ, periods=20)
    with pytest.raises(MeasurementError):
        fit_sine(t[::-1], v, FREQ, periods=2)
    with pytest.raises(MeasurementError):
        gain_db(0.0, 0.1)


def test_cli_pad(ngspice):
    path = ngspice(CASES / "tone_pad.sp", "tone_pad.txt")
    result = run_cli("ellna.sinefit", path, "--freq", "1.5e9", "--periods", "20",
                     "--source", "v(src)", "--output", "v(out)")
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"gain_db": pytest.approx(-6.0, abs=0.01)}


def test_cli_swapped_vectors(ngspice):
    path = ngspice(CASES / "tone_pad.sp", "tone_pad.txt")
    result = run_cli("ellna.sinefit", path, "--freq", "1.5e9", "--periods", "20",
                     "--source", "v(out)", "--output", "v(src)")
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"gain_db": pytest.approx(18.0412, abs=0.01)}


def test_harmonics_are_fitted_with_the_tone():
    t = uneven_time()
    fundamental = 0.2 * np.sin(2 * np.pi * FREQ * t)
    distorted = fundamental + 0.02 * np.sin(2 * np.pi * 2 * FREQ * t + 0.4) + 0.01 * np.cos(2 * np.pi * 3 * FREQ * t)
    fit = fit_sine(t, distorted, FREQ)
    print(f"residual with 10% and 5% harmonics {fit.residual:.2e}")
    assert fit.amplitude == pytest.approx(0.2, rel=1e-3)
    assert fit.residual < 0.001
    assert fit_sine(t, distorted, FREQ, harmonics=1).residual > 0.03


def test_cli_harmonic(ngspice):
    # The 6 dB pad carries the harmonic through, and the gain is the pad's.
    path = ngspice(CASES / "tone_harmonic.sp", "tone_harmonic.txt")
    result = run_cli("ellna.sinefit", path, "--freq", "1.5e9", "--periods", "20",
                     "--source", "v(src)", "--output", "v(out)")
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"gain_db": pytest.approx(-6.02, abs=0.02)}


def test_cli_ringing(ngspice):
    path = ngspice(CASES / "tone_ringing.sp", "tone_ringing.txt")
    result = run_cli("ellna.sinefit", path, "--freq", "1.5e9", "--periods", "20",
                     "--source", "v(src)", "--output", "v(out)")
    assert result.returncode == 0
    assert "residual" in result.stdout
    assert "gain_db =" not in result.stdout


def test_cli_bad_input(tmp_path):
    short = write_wrdata(tmp_path / "short.txt", "time", [0, 1e-10, 2e-10, 3e-10, 4e-10],
                         {"v(src)": np.zeros(5), "v(out)": np.zeros(5)})
    for path in [CASES / "does_not_exist.txt", CASES / "garbled_tran.txt",
                 CASES / "empty.txt", short]:
        result = run_cli("ellna.sinefit", path, "--freq", "1.5e9", "--periods", "20",
                         "--source", "v(src)", "--output", "v(out)")
        assert result.returncode != 0
        assert "gain_db" not in result.stdout
