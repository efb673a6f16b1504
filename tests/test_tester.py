"""Production tester tests"""

import pytest

from conftest import write_wrdata
from ellna import iip3, plots, tester
from ellna.reader import MeasurementError, read_wrdata

SWEEP_OUTPUT = "".join(f"supply 0.0183\nreading {code} {11 + 0.25 * code}\n" for code in range(16))


def test_supply_readings_are_counted():
    print("16 supply readings in a code sweep")
    currents = tester.supply_currents(SWEEP_OUTPUT, 16)
    assert currents == [pytest.approx(0.0183)] * 16
    with pytest.raises(tester.TesterError):
        tester.supply_currents(SWEEP_OUTPUT, 17)
    with pytest.raises(tester.TesterError):
        tester.supply_currents("no readings here\n", 1)


@pytest.mark.parametrize("slope", [0.25, -0.25])
def test_sweep_output_becomes_a_log(tmp_path, slope):
    # ngspice echoes each reading in exponent form
    output = "".join(f"supply 0.0183\nreading {code} {11 + slope * code:.6e}\n" for code in range(16))
    readings = tester.log_readings(output, tmp_path / "tester.log")
    print((tmp_path / "tester.log").read_text().splitlines()[1])
    assert readings == {code: pytest.approx(11 + slope * code) for code in range(16)}
    with pytest.raises(tester.TesterError, match="expected 16 readings"):
        tester.log_readings(output.replace("reading 9 ", "reading 8 "), tmp_path / "repeated.log")
    with pytest.raises(MeasurementError, match="not finite"):
        tester.log_readings(output.replace("reading 9 ", "reading 9 nan\nx "), tmp_path / "nan.log")
    flat = "".join(f"reading {code} 1.3e+01\n" for code in range(16))
    with pytest.raises(MeasurementError, match="not monotonic"):
        tester.log_readings(flat, tmp_path / "flat.log")


def test_dead_bias_is_refused():
    tester.check_alive([0.0183, 0.004], "sweep")
    for currents in ([0.0183, 1e-6], [1e-6, 0.0183], [-1e-7]):
        with pytest.raises(tester.TesterError, match="never started"):
            tester.check_alive(currents, "sweep")


def test_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(tester.TesterError, match="not run by signoff"):
        tester.environment()
    assert tester.main(["trim"]) == 1
    assert tester.main(["twotone"]) == 1


def test_two_tone_figures_carry_the_level():
    result = iip3.TwoTone(pin_dbm=-35.0, gain_db=12.9, iip3_lower_dbm=-11.2, iip3_upper_dbm=-11.3,
                          im3_lower_dbc=-47.6, im3_upper_dbc=-47.4, residual=0.01)
    figures = tester.level_figures(result, -35.0)
    print(sorted(figures))
    assert figures["iip3_m35_dbm"] == pytest.approx(-11.3)
    assert figures["oip3_m35_dbm"] == pytest.approx(1.6)
    assert figures["gain_m35_db"] == pytest.approx(12.9)
    assert figures["im3_upper_m35_dbc"] == pytest.approx(-47.4)
    assert "iip3_p5_dbm" in tester.level_figures(result, 5.0)


def test_scale_written_twice_is_dropped(tmp_path):
    # 'wrdata FILE all' repeats the scale as a vector; a copy that differs is refused
    freq = [1e9, 2e9, 3e9]
    path = write_wrdata(tmp_path / "all.txt", "frequency", freq, {"frequency": freq, "inoise_spectrum": [1e-9, 2e-9, 3e-9]})
    data = read_wrdata(path)
    assert list(data.names) == ["inoise_spectrum"]
    bad = write_wrdata(tmp_path / "bad.txt", "frequency", freq, {"frequency": [1e9, 2e9, 4e9], "inoise_spectrum": [1e-9, 2e-9, 3e-9]})
    with pytest.raises(MeasurementError):
        read_wrdata(bad)


def test_plot_of_a_pad(tmp_path):
    freq = [0.1e9 * step for step in range(1, 51)]
    pad = {"s_1_1": [0j] * 50, "s_2_1": [0.5 + 0j] * 50, "s_1_2": [0.5 + 0j] * 50, "s_2_2": [0j] * 50}
    write_wrdata(tmp_path / "band.dat", "frequency", freq, pad)
    write_wrdata(tmp_path / "noise.dat", "frequency", freq, {"inoise_spectrum": [1.27e-9] * 50})
    assert plots.main([str(tmp_path), str(tmp_path / "pad.png")]) == 0
    assert (tmp_path / "pad.png").stat().st_size > 1000
    (tmp_path / "noise.dat").unlink()
    assert plots.main([str(tmp_path), str(tmp_path / "none.png")]) == 1
