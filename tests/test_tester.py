"""Production tester tests"""

from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from ellna import iip3, plots, tester, trim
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


GATES = {"xdut.xcore.xbias.vp": 1.10, "xdut.xcore.xbias.vnc": 0.60}


def started_at(vdd, temp):
    return tester.Started(vdd, temp, Path(f"nodesets_{tester.condition_label(vdd, temp)}.spice"), GATES)


def reading_output(tag, label, value, gates="1.1 0.6", supply="0.0183"):
    return f"supply {supply}\nbias {gates}\n{tag} {label} {value}\n"


def test_condition_labels():
    assert tester.condition_label(1.62, -40.0) == "m40c_1v62"
    assert tester.condition_label(1.98, 85) == "85c_1v98"
    assert tester.condition_label(1.8, 27.0) == "27c_1v80"


@pytest.mark.parametrize("change, message", [
    ({}, None),
    ({"supply_move": "supply 0.0183\nbias 1.1 0.6\n"}, "expected 1 readings"),
    ({"temp_move": reading_output("temp_move", "code", 13.21) + "temp_move code 12.0\n"}, "expected 1 readings"),
    ({"supply_move": "bias 1.1 0.6\nsupply_move code 12.905\n"}, "supply readings"),
    ({"supply_move": reading_output("supply_move", "code", 12.905, supply="1e-6")}, "never started"),
    ({"temp_move": reading_output("temp_move", "code", 13.21, gates="0.9 0.6")}, "left its started state"),
])
def test_condition_moves_read_both_readings(monkeypatch, change, message):
    outputs = {"supply_move": reading_output("supply_move", "code", "1.2905e+01"),
               "temp_move": reading_output("temp_move", "code", "1.3210e+01")} | change
    decks = []

    def simulate(run, name, title, body, state):
        decks.append((name, body, state))
        return outputs[name.rsplit("_", 2)[0]]

    monkeypatch.setattr(tester, "simulate", simulate)
    run = {"corner": "ss_1v62_85", "temp": "85", "vdd": "1.62"}
    started = {condition: started_at(*condition) for condition in [(1.62, 27.0), (1.80, 85.0)]}
    if message is None:
        assert tester.condition_moves(run, 6, started) == (pytest.approx(12.905), pytest.approx(13.21))
        (first, body, state), (second, body2, state2) = decks
        print(first, second)
        assert (first, state) == ("supply_move_27c_1v62", started[(1.62, 27.0)])
        assert (second, state2) == ("temp_move_85c_1v80", started[(1.80, 85.0)])
        assert "alterparam vdd=1.62\nalterparam code=6\nreset\noption temp=27\n" in body
        assert "alterparam vdd=1.80\nalterparam code=6\nreset\noption temp=85\n" in body2
    else:
        with pytest.raises(tester.TesterError, match=message):
            tester.condition_moves(run, 6, started)


@pytest.mark.parametrize("gates", [(1.10 * 1.029, 0.60), (1.10, 0.60 * 0.971), (1.10 * 0.971, 0.60 * 1.029)])
def test_bias_near_its_start_is_kept(gates):
    state = started_at(1.8, 27.0)
    output = "supply 0.018\nbias {} {}\n".format(*gates) * 2
    tester.check_started(output, state, 2, "sweep")


@pytest.mark.parametrize("first, second", [((1.10, 0.60), (1.10 * 1.04, 0.60)), ((1.10, 0.60 * 0.96), (1.10, 0.60))])
@pytest.mark.parametrize("order", [1, -1])
def test_bias_off_its_start_is_refused(first, second, order):
    state = started_at(1.8, 27.0)
    lines = [f"supply 0.018\nbias {vp} {vnc}\n" for vp, vnc in (first, second)][::order]
    with pytest.raises(tester.TesterError, match="left its started state"):
        tester.check_started("".join(lines), state, 2, "sweep")


@pytest.mark.parametrize("output, message", [
    ("supply 0.018\n", "expected 1 bias readings"),
    ("supply 0.018\nbias 1.1\n", "not 2 voltages"),
    ("supply 0.018\nbias 1.1 0.6\nbias 1.1 0.6\n", "expected 1 bias readings"),
    ("bias 1.1 0.6\n", "supply readings"),
])
def test_missing_bias_reading_fails(output, message):
    with pytest.raises(tester.TesterError, match=message):
        tester.check_started(output, started_at(1.8, 27.0), 1, "band")


def test_settle_keeps_only_nodes_the_code_does_not_swing(monkeypatch, tmp_path):
    conditions = [(1.62, -40.0), (1.98, 85.0)]
    mid = {"xdut.xcore.xbias.vp": 1.1, "xdut.xcore.xbias.vnc": 0.6, "xdut.xcore.d1": 1.2, "xdut.vg0": 1.62, "xdut.x1#body": 0.3,
           "rfin": 0.0, "i(vsup)": -0.018}
    points = {}

    def simulate(run, name, title, body, state=None):
        assert state is None
        return "supply 0.018\n" * 3

    def read(path):
        points[path.name] = path
        voltages = dict(mid)
        if "code7" in path.name:
            voltages |= {"xdut.vg0": 0.0, "xdut.xcore.d1": 1.25}
        if "85c" in path.name:
            voltages["xdut.xcore.xbias.vp"] = 1.0
        return voltages

    monkeypatch.setattr(tester, "simulate", simulate)
    monkeypatch.setattr(tester, "read_operating_point", read)
    started = tester.settle({"dir": str(tmp_path)}, conditions + [conditions[0]])
    print(sorted(points))
    assert sorted(points) == ["settle_85c_1v98_code8.raw", "settle_m40c_1v62_code7.raw", "settle_m40c_1v62_code8.raw"]
    assert list(started) == conditions
    text = started[(1.62, -40.0)].nodesets.read_text()
    print(text)
    assert text.splitlines() == [".nodeset v(xdut.xcore.d1)=1.2", ".nodeset v(xdut.xcore.xbias.vnc)=0.6",
                                 ".nodeset v(xdut.xcore.xbias.vp)=1.1"]
    assert started[(1.98, 85.0)].gates == {"xdut.xcore.xbias.vp": 1.0, "xdut.xcore.xbias.vnc": 0.6}
    assert "xbias.vp)=1\n" in started[(1.98, 85.0)].nodesets.read_text()

    monkeypatch.setattr(tester, "read_operating_point", lambda path: {"xdut.xcore.d1": 1.2})
    with pytest.raises(tester.TesterError, match="no node xdut.xcore.xbias.vp, xdut.xcore.xbias.vnc"):
        tester.settle({"dir": str(tmp_path)}, conditions)


def test_sweep_steps_the_trim_pins_after_its_first_code():
    lines = tester.s21_points(started_at(1.62, -40.0), [(0, 0), (5, 5), (10, 10)], "reading").splitlines()
    print("\n".join(lines))
    assert lines[:5] == ["alterparam vdd=1.62", "alterparam code=0", "reset", "option temp=-40", "option reltol=1e-06"]
    assert lines.count("reset") == 1 and lines.count("op") == 3
    first = lines.index("alter vtrim3 dc=0")
    assert lines[first:first + 4] == ["alter vtrim3 dc=0", "alter vtrim2 dc=1.62", "alter vtrim1 dc=0",
                                      "alter vtrim0 dc=1.62"]
    assert lines[-11:-7] == ["alter vtrim3 dc=1.62", "alter vtrim2 dc=0", "alter vtrim1 dc=1.62",
                              "alter vtrim0 dc=0"]


@pytest.mark.parametrize("case, code", [("binned_low.log", None), ("binned_high.log", None), ("trim_rising.log", "code = "), ("crlf_falling.log", "code = ")])
def test_trim_bench_gives_no_figure_for_a_binned_part(monkeypatch, capsys, case, code):
    run = {"corner": "ss_1v62_m40", "vdd": "1.62", "temp": "-40", "dir": "."}
    monkeypatch.setattr(tester, "environment", lambda: run)
    monkeypatch.setattr(tester, "settle", lambda run, conditions: {c: started_at(*c) for c in conditions})
    monkeypatch.setattr(tester, "sweep_codes", lambda run, state, **sweep: trim.parse_log(CASES / case))
    monkeypatch.setattr(tester, "band", lambda run, code, state, name="band": dict(BAND))
    monkeypatch.setattr(tester, "supply_drift", lambda run, code, reference, started, known=None: {"supply_drift_db": 0.3})
    monkeypatch.setattr(tester, "noise_figure", lambda run, code, state: {"nf_max_db": 3.5})
    monkeypatch.setattr(tester, "condition_moves", lambda run, code, started, known=None: (13.0, 13.0))
    status = tester.run_procedure(tester.run_trim, "tester")
    out, err = capsys.readouterr()
    print(out, err)
    if code is None:
        assert status == 1 and out == ""
        assert "part binned out" in err
    else:
        assert status == 0 and code in out


@pytest.mark.parametrize("corner_vdd", [1.62, 1.98])
def test_supply_drift_takes_the_corner_reading_from_its_sweep(monkeypatch, corner_vdd):
    # The sweep read 13.10 dB at the corner's own supply, so only the other two supplies get a deck.
    others = {1.62: 12.80, 1.80: 13.00, 1.98: 13.35}
    decks = []

    def simulate(run, name, title, body, state):
        decks.append(name)
        return reading_output("drift", "code", others[state.vdd])

    monkeypatch.setattr(tester, "simulate", simulate)
    run = {"corner": "x", "temp": "85", "vdd": f"{corner_vdd}"}
    started = {(volts, 85.0): started_at(volts, 85.0) for volts in tester.SUPPLIES}
    known = tester.sweep_known((corner_vdd, 85.0), {code: 13.10 if code == 6 else 11.0 for code in range(16)})
    figures = tester.supply_drift(run, 6, 13.10, started, known)
    print(decks, figures)
    assert len(decks) == 2 and tester.condition_label(corner_vdd, 85.0) not in " ".join(decks)
    assert figures[f"s21_1g5_{corner_vdd:.2f}_db".replace(".", "v")] == pytest.approx(13.10)
    worst = max(abs(others[volts] - 13.10) for volts in tester.SUPPLIES if volts != corner_vdd)
    assert figures["supply_drift_db"] == pytest.approx(worst)


@pytest.mark.parametrize("corner_code", [8, 9])
def test_tester_at_its_own_condition_reuses_the_corner_sweep(monkeypatch, tmp_path, corner_code):
    # At tt_1v80_27 the tester's condition is the corner's: its log comes from the corner's sweep,
    # and a band deck runs only when the corner picked another code.
    readings = {code: 11.0 + 0.25 * code for code in range(16)}
    decks = []

    def band(run, code, state, name="band"):
        decks.append((name, code))
        return dict(BAND)

    def simulate(run, name, title, body, state):
        decks.append((name, None))
        raise AssertionError("every reading is already known")

    monkeypatch.setattr(tester, "band", band)
    monkeypatch.setattr(tester, "simulate", simulate)
    run = {"corner": "tt_1v80_27", "temp": "27", "vdd": "1.8", "dir": str(tmp_path)}
    started = {(1.8, 27.0): started_at(1.8, 27.0)}
    known = tester.sweep_known((1.8, 27.0), readings)
    figures = tester.trim_on_tester(run, started, known, (corner_code, BAND | {"s21_1g5_db": 13.0}))
    print(decks, figures)
    assert figures["test_code"] == 8
    assert (tmp_path / "test_tester.log").read_text().startswith("# code ")
    assert figures["test_supply_move_db"] == 0 and figures["test_temp_move_db"] == 0
    if corner_code == 8:
        assert decks == [] and figures["s21_1g5_test_trim_db"] == 13.0
    else:
        assert decks == [("test_band", 8)] and figures["s21_1g5_test_trim_db"] == BAND["s21_1g5_db"]


def bias_lines(count):
    return "".join("supply 0.0183\nbias 1.1 0.6\n" for _ in range(count))


def test_stability_decks_step_the_codes_and_kick_one_node_at_a_time(monkeypatch, tmp_path):
    decks = {}

    def simulate(run, name, title, body, state):
        decks[name] = body
        return bias_lines(16 if name == "mu" else 9)

    monkeypatch.setattr(tester, "simulate", simulate)
    run = {"corner": "tt_1v80_27", "temp": "27", "vdd": "1.8", "dir": str(tmp_path)}
    state = started_at(1.8, 27.0)
    assert len(tester.mu_sweep(run, state)) == 16
    assert len(tester.kicks(run, state)) == 9
    mu = decks["mu"].splitlines()
    print(decks["kick"])
    assert mu.count("reset") == 1 and mu.count("sp dec 20 1e7 2e10") == 16
    assert "wrdata sp_code15 s_1_1 s_2_1 s_1_2 s_2_2" in mu
    kick = decks["kick"].splitlines()
    assert kick.count("tran 1e-11 4.5e-08") == 9 and kick.count("reset") == 9
    # before each transient exactly one kick source is switched on, and it is the node written
    on = [line for line in kick if line.startswith("alterparam kick_") and line.endswith("=1m")]
    written = [line.split()[1] for line in kick if line.startswith("wrdata kick_")]
    assert [line[len("alterparam kick_"):-len("=1m")] for line in on] == [name.split("_")[1] for name in written]
    assert written[:3] == ["kick_d1_code0", "kick_d2_code0", "kick_g3_code0"] and written[-1] == "kick_g3_code15"


def kick_record(path, rings):
    # 10 mV at 3 GHz after the kick at 5 ns, dying away in 1 ns, or in 10 ns when it rings
    t = np.arange(4501) * 1e-11
    after = np.clip(t - 5e-9, 0, None)
    wave = 0.9 + np.where(t >= 5e-9, 1e-2 * np.exp(-after / (1e-8 if rings else 1e-9)) * np.cos(2 * np.pi * 3e9 * after), 0)
    return write_wrdata(path, "time", t, {"v": wave})


@pytest.mark.parametrize("order", [(False, True), (True, False), (False, False)])
def test_stability_bench_gives_no_mu_while_a_kick_rings(monkeypatch, capsys, tmp_path, ngspice, order):
    pad = ngspice(CASES / "pad_sp.sp", "pad_sp.txt")
    capsys.readouterr()
    records = [kick_record(tmp_path / f"kick_{index}", rings) for index, rings in enumerate(order)]
    run = {"corner": "tt_1v80_27", "temp": "27", "vdd": "1.8", "dir": str(tmp_path)}
    monkeypatch.setattr(tester, "environment", lambda: run)
    monkeypatch.setattr(tester, "start", lambda run: started_at(1.8, 27.0))
    monkeypatch.setattr(tester, "mu_sweep", lambda run, state: [pad])
    monkeypatch.setattr(tester, "kicks", lambda run, state: records)
    status = tester.run_procedure(tester.run_stability, "tester")
    out, err = capsys.readouterr()
    print(out, err)
    if any(order):
        assert status == 1 and out == "" and "rang" in err
    else:
        # the pad's mu is 1 / |S21|^2 at 6 dB of loss
        assert status == 0 and out == f"mu_min = {10 ** 0.6:.4f}\n"
