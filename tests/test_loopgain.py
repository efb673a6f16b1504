"""Bleed loop gain tests"""

import numpy as np
import pytest

from conftest import CASES, REPO, run_cli, run_ngspice, write_wrdata
from ellna import loopgain, tester
from ellna.reader import MeasurementError

GM = 10e-3
R_DRIVER = 20e3
C_DRIVER = 1.59155e-9
R_LOAD = 20e3
R_FILTER = 1e3
C_FILTER = 159.155e-12


def known_gain(freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    both = 1 / (1 / R_DRIVER + s * C_DRIVER + 1 / R_LOAD)
    return GM * both / (1 + s * R_FILTER * C_FILTER)


def known_margin():
    freq = np.logspace(3, 8, 200001)
    gain = known_gain(freq)
    index = int(np.argmax(np.abs(gain) < 1))
    return freq[index], 180 + np.degrees(np.angle(gain[index]))


def run_known_loop(tmp_path):
    text = (CASES / "loop_known.sp").read_text()
    text = text.replace("@PROBE@", loopgain.probe_elements("pg", "loop_probe"))
    text = text.replace("@CONTROL@", loopgain.probe_control("pg", "loop_probe"))
    deck = tmp_path / "loop_known.sp"
    deck.write_text(text)
    run_ngspice(deck, tmp_path, "loop_current.dat")
    return tmp_path / "loop_voltage.dat", tmp_path / "loop_current.dat"


def test_known_loop_through_ngspice(tmp_path):
    freq, gain = loopgain.read_runs(*run_known_loop(tmp_path))
    ugf, margin = known_margin()
    figures = loopgain.figures(freq, gain)
    print(f"known loop: ugf {ugf / 1e6:.4f} MHz, margin {margin:.2f} deg, measured {figures}")
    np.testing.assert_allclose(gain, known_gain(freq), rtol=1e-3)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["loop_gain_low_db"] == pytest.approx(20 * np.log10(abs(known_gain(1e3))), abs=0.01)


def test_tian_on_finite_impedances():
    # A Norton driver of gm into Zs and a load Zl have the loop gain gm (Zs || Zl) whatever the two are.
    print("Tian's combination against gm (Zs || Zl)")
    for zs, zl in ((1e3, 3e3), (3e3, 1e3), (2e3 - 5e2j, 400.0)):
        admittance = GM + 1 / zs + 1 / zl
        probe_v = (1 / zs) / admittance
        driver_v = probe_v - 1
        node_v = 1 / admittance
        current_i = -node_v / zl
        gain = loopgain.tian([driver_v], [probe_v], [current_i])
        assert gain[0] == pytest.approx(GM * zs * zl / (zs + zl))
        # the voltage ratio alone is off whenever Zl is finite
        assert abs(-driver_v / probe_v - gain[0]) > 0.05 * abs(gain[0])


def two_crossings(first_margin, second_margin):
    """Loop gain that falls through unity at 1 kHz, rises, and falls again at 100 kHz."""
    freq = np.array([1e2, 0.5e3, 2e3, 10e3, 50e3, 200e3, 1e6])
    magnitude = np.array([10, 2, 0.5, 2, 2, 0.5, 0.1])
    phase = np.array([-10, -180 + first_margin, -180 + first_margin, -120, -180 + second_margin, -180 + second_margin, -170])
    return freq, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_least_margin_over_crossings(first, second):
    freq, gain = two_crossings(first, second)
    found = loopgain.margins(freq, gain)
    print(f"crossings {found}")
    assert len(found) == 2
    figures = loopgain.figures(freq, gain)
    assert sorted(margin for _, margin in found) == pytest.approx([30.0, 60.0])
    assert figures["pm_deg"] == pytest.approx(30.0)
    assert 50e3 < figures["ugf_mhz"] * 1e6 < 200e3


def test_single_pole_margin():
    freq = np.logspace(3, 8, 501)
    gain = 1000 / (1 + 1j * freq / 1e3)
    figures = loopgain.figures(freq, gain)
    print(figures)
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90.06, abs=0.1)


@pytest.mark.parametrize("scale", [0.5, 1e4])
def test_no_unity_crossing_fails(scale):
    freq = np.logspace(3, 8, 101)
    gain = scale / (1 + 1j * freq / 1e9)
    with pytest.raises(MeasurementError, match="no unity crossing"):
        loopgain.figures(freq, gain)


def test_positive_feedback_fails():
    freq = np.logspace(3, 8, 101)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        loopgain.figures(freq, -100 / (1 + 1j * freq / 1e3))


@pytest.mark.parametrize("name", ["does_not_exist.dat", "garbled_noise.txt", "empty.txt"])
def test_bad_runs_fail(tmp_path, name):
    voltage, current = run_known_loop(tmp_path)
    with pytest.raises(MeasurementError):
        loopgain.read_runs(CASES / name, current)
    with pytest.raises(MeasurementError):
        loopgain.read_runs(voltage, CASES / name)


def test_real_or_mismatched_runs_fail(tmp_path):
    freq = np.logspace(3, 8, 11)
    real = write_wrdata(tmp_path / "real.dat", "frequency", freq, {"driver": freq, "probe": freq, "current": freq})
    columns = {"driver": freq + 0j, "probe": freq + 1j, "current": freq + 2j}
    good = write_wrdata(tmp_path / "good.dat", "frequency", freq, columns)
    shifted = write_wrdata(tmp_path / "shifted.dat", "frequency", freq * 1.1, columns)
    with pytest.raises(MeasurementError, match="not complex"):
        loopgain.read_runs(real, good)
    with pytest.raises(MeasurementError, match="different sweeps"):
        loopgain.read_runs(good, shifted)


def test_probe_on_schematic():
    text, moved = loopgain.probe_netlist((REPO / "spice" / "ellna_lna1.spice").read_text())
    print(f"moved {moved}")
    assert moved == ["XMB"]
    line = next(line for line in text.splitlines() if line.startswith("XMB "))
    assert line.split()[:5] == ["XMB", "S2", "loop_probe", "BS", "VDD"]
    # the loop amplifier and the pull-up keep PG
    assert "XMLB PG R1 TAIL TAIL" in text
    assert "XMPU1 PG VSS PU VDD" in text


def test_probe_on_extraction():
    original = (CASES / "extracted_bleed_lna1.spice").read_text()
    text, moved = loopgain.probe_netlist(original)
    print(f"moved {moved}")
    assert moved == ["X80", "X81"]
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["X80"][2] == "loop_probe" and lines["X81"][2] == "loop_probe"
    # the continued line is joined and keeps its size
    assert lines["X81"][-2:] == ["w=5", "l=0.15"]
    for name in ("X85", "X86", "X90", "X91"):
        assert "loop_probe" not in lines[name]


@pytest.mark.parametrize("name, message", [("no_bleed_lna1.spice", "no bleed pfet"),
                                           ("extracted_lna1.spice", "no bleed pfet"),
                                           ("empty.txt", "no subcircuit")])
def test_probe_refuses(name, message):
    with pytest.raises(MeasurementError, match=message):
        loopgain.probe_netlist((CASES / name).read_text())


def test_bench_without_bleed_prints_nothing(tmp_path, monkeypatch, capsys):
    # The netlist is refused before any simulation, so the bench exits non-zero with no figure.
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_bleed_lna1.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tester.main(["loopgain"]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert tester.main(["loopgain"]) == 1
    assert not (tmp_path / "loopgain.sp").exists()
    assert "pm_deg" not in capsys.readouterr().out


def test_cli_refuses_outside_signoff():
    result = run_cli("ellna.tester", "loopgain")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout
