"""Gain compression tests"""

import numpy as np
import pytest

from ellna import compression, tester
from ellna.reader import MeasurementError

POWERS = [-40.0, -30.0, -20.0, -10.0]


def test_crossing_is_interpolated():
    # the 19 dB line is crossed 0.8 / 1.3 of the way from -30 to -20 dBm
    p1db, small = compression.compression_point(POWERS, [20.0, 19.8, 18.5, 16.0])
    print(p1db, small)
    assert small == 20.0
    assert p1db == pytest.approx(-30 + 10 * 0.8 / 1.3, abs=1e-9)


def test_expansion_before_compression():
    p1db, _ = compression.compression_point(POWERS, [20.0, 20.6, 19.5, 18.7])
    assert p1db == pytest.approx(-20 + 10 * 0.5 / 0.8, abs=1e-9)


def test_cubic_amplifier():
    # a1 x - a3 x^3 has a fundamental gain a1 - 3/4 a3 A^2 and falls 1 dB at A^2 = 0.145 a1 / a3
    a1, a3 = 10.0, 2000.0
    powers = np.arange(-50.0, -15.0, 0.25)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (powers / 10))
    gains = 20 * np.log10(a1 - 0.75 * a3 * amplitude ** 2)
    p1db, _ = compression.compression_point(powers, gains)
    exact = 10 * np.log10((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3 / (2 * 50 * 1e-3))
    print(p1db, exact)
    assert p1db == pytest.approx(exact, abs=0.02)


@pytest.mark.parametrize("powers, gains, message", [
    (POWERS[::-1], [16.0, 18.5, 19.8, 20.0], "must rise"),
    (POWERS, [20.0, 19.9, 19.5, 19.2], "never falls"),
    (POWERS, [20.0, float("nan"), 18.5, 16.0], "not finite"),
    (POWERS[:2], [20.0, 18.0], "at least three"),
    (POWERS, [20.0, 19.0], "at least three"),
])
def test_bad_sweeps_fail(powers, gains, message):
    with pytest.raises(MeasurementError, match=message):
        compression.compression_point(powers, gains)


@pytest.mark.parametrize("fails", [False, True])
def test_bench_prints_both_points_or_nothing(monkeypatch, capsys, fails):
    run = {"corner": "tt_1v80_27", "vdd": "1.8", "temp": "27", "dir": "."}
    curve = dict(zip(compression.POWERS_DBM, [13.0, 12.98, 12.9, 12.8, 12.6, 12.3, 11.9, 11.4, 10.8, 10.1, 9.3]))

    asked = []

    def tone_run(run, state, code, pin):
        asked.append(pin)
        if fails and pin == -20.0:
            raise MeasurementError("tone at -20 dBm: the fit leaves 5.0% at the output, so no gain")
        return curve[pin]

    monkeypatch.setattr(tester, "environment", lambda: run)
    monkeypatch.setattr(tester, "start", lambda run: None)
    monkeypatch.setattr(tester, "pick_code", lambda run, state: (5, {}))
    monkeypatch.setattr(tester, "band", lambda run, code, state: {"s12_1g5_db": -40.0, "s12_max_db": -35.0})
    monkeypatch.setattr(compression, "tone_run", tone_run)
    status = compression.main([])
    out, err = capsys.readouterr()
    print(out, err)
    if fails:
        assert status == 1 and out == "" and "no gain" in err
        return
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    # 12 dB is crossed 0.3 / 0.4 of the way from -20 to -18 dBm
    assert figures["p1db_in_dbm"] == pytest.approx(-20 + 2 * 0.3 / 0.4, abs=1e-4)
    assert figures["p1db_out_dbm"] == pytest.approx(figures["p1db_in_dbm"] + 12.0, abs=1e-4)
    assert figures["s12_max_db"] == -35.0 and figures["code"] == 5
    # the sweep stops at -18 dBm, the first power past the line
    assert asked[-1] == -18.0 and "gain_m16_db" not in figures
