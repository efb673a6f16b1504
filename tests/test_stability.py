"""Stability tests"""

import numpy as np
import pytest

from conftest import CASES, parse_figures, run_cli, write_wrdata
from ellna.reader import MeasurementError, read_wrdata
from ellna.sparams import read_sparams
from ellna.stability import mu, mu_min, mu_prime, settled

PAD_S21 = 10 ** (-6 / 20)


def test_matched_pad(ngspice):
    # S11 = S22 = 0 gives Delta = -S21^2 and mu = 1 / |S21|^2.
    _, s = read_sparams(ngspice(CASES / "pad_sp.sp", "pad_sp.txt"))
    values = mu(s)
    print(f"pad mu {values.min():.5f}..{values.max():.5f}")
    np.testing.assert_allclose(values, 1 / PAD_S21 ** 2, rtol=1e-4)


def test_unequal_two_port(ngspice):
    # S11 = -1/7, S22 = 3/7, S12 = S21 = 2/7, so Delta = -3/49 - 4/49 = -1/7.
    # mu  = (1 - 1/49) / (|3/7 - 1/49| + 4/49) = (48/49) / (24/49) = 2
    # mu' = (1 - 9/49) / (|-1/7 + 3/49| + 4/49) = (40/49) / (8/49) = 5
    _, s = read_sparams(ngspice(CASES / "unequal_sp.sp", "unequal_sp.txt"))
    print(f"unequal mu {mu(s).min():.5f}, mu' {mu_prime(s).min():.5f}")
    np.testing.assert_allclose(mu(s), 2.0, rtol=1e-6)
    np.testing.assert_allclose(mu_prime(s), 5.0, rtol=1e-6)


def test_unilateral_below_one():
    # With S12 = 0 and |S11| < 1 < |S22|, mu = 1 / |S22| and mu' = -1 / |S11|,
    # whatever the phases.
    s = np.array([[0.5 * np.exp(0.7j), 0],
                  [4 * np.exp(2j), 1.25 * np.exp(-1.1j)]])
    print(f"unilateral mu {mu(s)[0]:.5f}, mu' {mu_prime(s)[0]:.5f}")
    assert mu(s)[0] == pytest.approx(0.8, rel=1e-12)
    assert mu_prime(s)[0] == pytest.approx(-2.0, rel=1e-12)


def test_bilateral_below_one():
    # S11 = S22 = 0.5, S12 = 0.5, S21 = 2: Delta = 0.25 - 1 = -0.75,
    # mu = 0.75 / (|0.5 + 0.375| + 1) = 0.75 / 1.875 = 0.4.
    s = np.array([[[0.5, 0.5], [2.0, 0.5]]])
    assert mu(s)[0] == pytest.approx(0.4, rel=1e-12)


def test_mu_min_over_files(ngspice):
    pad = ngspice(CASES / "pad_sp.sp", "pad_sp.txt")
    unequal = ngspice(CASES / "unequal_sp.sp", "unequal_sp.txt")
    lowest = mu_min([pad, unequal])
    print(f"mu_min {lowest:.5f}")
    assert lowest == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(MeasurementError):
        mu_min([])


def ringing_kick(tau, tail=0.5, baseline=0.5, t_kick=5e-9):
    """A 2 GHz ring decaying with tau on a slow 500 ns tail, on an uneven time grid."""
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(5e-12, 30e-12, 4000))
    t = np.concatenate([[0.0, t_kick], t[t > t_kick + 1e-12]])
    t.sort()
    after = np.clip(t - t_kick, 0, None)
    response = np.exp(-after / tau) * np.sin(2 * np.pi * 2e9 * after) + tail * np.exp(-after / 500e-9)
    v = baseline + np.where(t >= t_kick, response, 0.0)
    return t, v, t_kick


def test_settled_follows_the_one_percent_line():
    # The ring falls to 1% of its peak 20 ns after the kick when tau = 4.34 ns.
    for tau, expected in [(1e-9, True), (3.8e-9, True), (5.0e-9, False), (20e-9, False)]:
        t, v, t_kick = ringing_kick(tau)
        print(f"tau {tau * 1e9:.1f} ns, record to {t[-1] * 1e9:.0f} ns, settled {expected}")
        assert settled(t, v, t_kick) is expected


def test_slow_tail_is_not_ringing():
    # A coupling capacitor recharging over 500 ns holds 50% of the peak long after the window.
    t, v, t_kick = ringing_kick(1e-9, tail=1.0)
    assert settled(t, v, t_kick)


def test_settled_window_and_fraction():
    t, v, t_kick = ringing_kick(5.0e-9)
    assert settled(t, v, t_kick, window=25e-9)
    assert settled(t, v, t_kick, fraction=0.03)


def test_sustained_ringing_is_not_settled():
    t = np.linspace(0, 200e-9, 20001)
    v = 1.2 + np.where(t >= 10e-9, 0.05 * np.sin(2 * np.pi * 1.6e9 * (t - 10e-9)), 0)
    assert not settled(t, v, 10e-9)


def test_settled_undecided_cases_raise():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError, match="respond"):
        settled(t, np.full_like(t, 0.7), 10e-9)
    with pytest.raises(MeasurementError, match="window"):
        settled(t, np.exp(-t / 1e-9), 90e-9)
    with pytest.raises(MeasurementError, match="outside"):
        settled(t, np.exp(-t / 1e-9), 150e-9)


def test_ngspice_tank_kicks(ngspice):
    damped = read_kick(ngspice(CASES / "kick_damped.sp", "kick_damped.txt"))
    ringing = read_kick(ngspice(CASES / "kick_ringing.sp", "kick_ringing.txt"))
    assert settled(*damped, 5e-9)
    assert not settled(*ringing, 5e-9)


def read_kick(path):
    data = read_wrdata(path)
    return data.scale, data.vector("v(tank)")


def test_cli_settled(ngspice):
    pad = ngspice(CASES / "pad_sp.sp", "pad_sp.txt")
    unequal = ngspice(CASES / "unequal_sp.sp", "unequal_sp.txt")
    kick = ngspice(CASES / "kick_damped.sp", "kick_damped.txt")
    result = run_cli("ellna.stability", "--sp", pad, unequal, "--kick", kick,
                     "--vector", "v(tank)", "--t-kick", "5e-9")
    assert result.returncode == 0
    assert parse_figures(result.stdout) == {"mu_min": pytest.approx(2.0, abs=1e-4)}


def test_cli_ringing(ngspice):
    pad = ngspice(CASES / "pad_sp.sp", "pad_sp.txt")
    damped = ngspice(CASES / "kick_damped.sp", "kick_damped.txt")
    ringing = ngspice(CASES / "kick_ringing.sp", "kick_ringing.txt")
    result = run_cli("ellna.stability", "--sp", pad, "--kick", damped, ringing,
                     "--vector", "v(tank)", "--t-kick", "5e-9")
    assert result.returncode == 0
    assert "mu_min" not in parse_figures(result.stdout)
    assert "kick_ringing.txt" in result.stdout
    assert "kick_damped.txt" not in result.stdout


def test_cli_bad_input(ngspice, tmp_path):
    pad = ngspice(CASES / "pad_sp.sp", "pad_sp.txt")
    kick = ngspice(CASES / "kick_damped.sp", "kick_damped.txt")
    complex_kick = write_wrdata(tmp_path / "complex_kick.txt", "time", [0, 1e-9, 2e-9],
                                {"v(tank)": np.array([0, 1, 0]) + 0j})
    cases = [
        ("--sp", CASES / "does_not_exist.txt", "--kick", kick),
        ("--sp", CASES / "non_numeric.txt", "--kick", kick),
        ("--sp", CASES / "empty.txt", "--kick", kick),
        ("--sp", pad, "--kick", CASES / "does_not_exist.txt"),
        ("--sp", pad, "--kick", CASES / "garbled_kick.txt"),
        ("--sp", pad, "--kick", complex_kick),
    ]
    for arguments in cases:
        result = run_cli("ellna.stability", *arguments, "--vector", "v(tank)",
                         "--t-kick", "5e-9")
        assert result.returncode != 0
        assert "mu_min" not in result.stdout

    result = run_cli("ellna.stability", "--sp", pad, "--kick", kick,
                     "--vector", "v(nowhere)", "--t-kick", "5e-9")
    assert result.returncode != 0
    result = run_cli("ellna.stability", "--sp", pad, "--kick", kick,
                     "--vector", "v(tank)", "--t-kick", "soon")
    assert result.returncode != 0
