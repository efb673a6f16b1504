"""Bias settling time tests"""

import math

import numpy as np
import pytest

from conftest import CASES, run_cli
from ellna.reader import MeasurementError
from ellna.settle import Schedule, measure

ON_AMPS = 17e-3


def start_up(tau_ramp, tau_pd, pd_amps=0.5e-6):
    """Supply current that rises with tau after the ramp and after PD falls."""
    schedule = Schedule()
    t = np.linspace(0, schedule.stop, 60001)
    i = np.zeros_like(t)
    first = (t >= schedule.ramp_end) & (t < schedule.pd_high)
    i[first] = ON_AMPS * (1 - np.exp(-(t[first] - schedule.ramp_end) / tau_ramp))
    i[(t >= schedule.pd_high) & (t < schedule.pd_low)] = pd_amps
    second = t >= schedule.pd_low
    i[second] = ON_AMPS * (1 - np.exp(-(t[second] - schedule.pd_low) / tau_pd))
    return t, i, schedule


def test_exponential_settles_at_tau_ln50():
    print("settling of 1 us and 1.5 us exponentials")
    t, i, schedule = start_up(1e-6, 1.5e-6)
    figures = measure(t, i, schedule, 10e-6)
    assert figures["settle_ramp_us"] == pytest.approx(math.log(50), abs=0.01)
    assert figures["settle_pd_us"] == pytest.approx(1.5 * math.log(50), abs=0.01)
    assert figures["settle_us"] == pytest.approx(1.5 * math.log(50), abs=0.01)
    assert figures["ipd_pulse_ua"] == pytest.approx(0.5, rel=1e-3)


def test_worst_event_in_both_orders():
    for tau_ramp, tau_pd in [(0.5e-6, 1.5e-6), (1.5e-6, 0.5e-6)]:
        t, i, schedule = start_up(tau_ramp, tau_pd)
        figures = measure(t, i, schedule, 10e-6)
        print(f"ramp {tau_ramp:g} s, PD {tau_pd:g} s: settle {figures['settle_us']:.3f} us")
        assert figures["settle_us"] == pytest.approx(1.5 * math.log(50), abs=0.01)


def test_power_down_that_fails_gives_no_settling():
    t, i, schedule = start_up(1e-6, 1e-6, pd_amps=3e-3)
    figures = measure(t, i, schedule, 10e-6)
    assert "settle_us" not in figures
    assert figures["ipd_pulse_ua"] == pytest.approx(3000, rel=1e-3)


def test_dead_or_short_records_fail(tmp_path):
    t, i, schedule = start_up(1e-6, 1e-6)
    with pytest.raises(MeasurementError):
        measure(t[: len(t) // 2], i[: len(t) // 2], schedule, 10e-6)
    with pytest.raises(MeasurementError):
        measure(t, i[:-1], schedule, 10e-6)

    # write a dead bias and a garbled file for the command line
    dead = tmp_path / "dead.txt"
    dead.write_text(" time idd\n" + "".join(f" {x:.9e} {1e-9:.9e}\n" for x in t[::100]))
    result = run_cli("ellna.settle", str(dead))
    print(result.stdout)
    assert result.returncode == 0 and "settle_us =" not in result.stdout
    assert run_cli("ellna.settle", str(CASES / "garbled_tran.txt")).returncode != 0
    assert run_cli("ellna.settle", str(tmp_path / "missing.txt")).returncode != 0
