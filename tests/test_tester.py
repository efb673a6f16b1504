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
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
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


BAND = {"s21_1g5_db": 12.9, "s21_min_db": 11.6, "flatness_db": 0.7}


@pytest.mark.parametrize("before, after", [(0.3, 0.2), (0.2, 0.3)])
def test_test_trim_half_step_takes_the_larger_side(before, after):
    readings = {code: 11.0 + 0.25 * code for code in range(16)}
    readings[7] = readings[8] - before
    readings[9] = readings[8] + after
    figures = tester.tester_trim_figures(8, readings, BAND, readings[8], readings[8])
    print(f"steps {before} and {after} dB beside code 8: {figures}")
    assert figures["test_half_step_db"] == pytest.approx(0.15)
    assert figures["test_code"] == 8


def test_test_trim_moves_are_magnitudes():
    print("falling sweep, supply move up 0.1 dB, temperature move down 0.3 dB")
    readings = {code: 15.0 - 0.4 * code for code in range(16)}
    figures = tester.tester_trim_figures(5, readings, BAND, readings[5] + 0.1, readings[5] - 0.3)
    assert figures["test_supply_move_db"] == pytest.approx(0.1)
    assert figures["test_temp_move_db"] == pytest.approx(0.3)
    assert figures["test_half_step_db"] == pytest.approx(0.2)
    assert figures["s21_1g5_test_trim_db"] == pytest.approx(12.9)
    assert figures["s21_min_test_trim_db"] == pytest.approx(11.6)


@pytest.mark.parametrize("code, expected", [(0, 0.05), (15, 0.4)])
def test_test_trim_at_the_ends_has_one_step(code, expected):
    readings = {index: 11.0 + 0.1 * index for index in range(15)}
    readings[15] = readings[14] + 0.8
    figures = tester.tester_trim_figures(code, readings, BAND, readings[code], readings[code])
    assert figures["test_half_step_db"] == pytest.approx(expected)
    with pytest.raises(tester.TesterError):
        tester.tester_trim_figures(3, {3: 13.0}, BAND, 13.0, 13.0)


MOVES_OUTPUT = "supply 0.0183\nsupply_move 1.62 1.2905e+01\nsupply 0.0183\ntemp_move 1.80 1.3210e+01\n"


@pytest.mark.parametrize("output, message", [
    (MOVES_OUTPUT, None),
    (MOVES_OUTPUT.replace("temp_move 1.80 1.3210e+01\n", ""), "one temp_move"),
    (MOVES_OUTPUT + "supply_move 1.62 1.2e+01\n", "one supply_move"),
    (MOVES_OUTPUT.replace("supply 0.0183\n", "", 1), "supply readings"),
    (MOVES_OUTPUT.replace("supply 0.0183", "supply 1e-6"), "never started"),
])
def test_condition_moves_read_both_readings(monkeypatch, output, message):
    decks = []
    monkeypatch.setattr(tester, "simulate", lambda run, name, title, body: decks.append(body) or output)
    run = {"corner": "ss_1v62_85", "temp": "85", "vdd": "1.62"}
    if message is None:
        assert tester.condition_moves(run, 6) == (pytest.approx(12.905), pytest.approx(13.21))
        print(decks[0])
        assert "alterparam vdd=$value" in decks[0]
        assert "foreach value 1.62\n" in decks[0] and "option temp=27\n" in decks[0]
        assert "foreach value 1.80\n" in decks[0] and "option temp=85\n" in decks[0]
    else:
        with pytest.raises(tester.TesterError, match=message):
            tester.condition_moves(run, 6)
