"""Bias settling time tests"""

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, run_cli, write_wrdata
from ellna.reader import MeasurementError
from ellna.settle import BRANCH, FORCED, GATES, NODES, SUPPLY, Schedule, WrongState, measure

ON_AMPS = 17e-3
PD_AMPS = 0.5e-6
NODE_STEP = 0.2
INTENDED = {BRANCH: 170e-6, GATES[0]: 0.56, GATES[1]: 1.15}


def rise(t, start, tau, final, initial=0.0):
    """Exponential from initial to final with tau, starting at start."""
    after = t >= start
    values = np.full_like(t, initial)
    values[after] = final + (initial - final) * np.exp(-(t[after] - start) / tau)
    return values


def record(t, events, tau, scale=1.0, off=None):
    """Signals that rise after each event and fall to zero over the off window."""
    signals = {"time": t}
    finals = {SUPPLY: ON_AMPS, NODES[0]: 0.8, NODES[1]: 0.9, BRANCH: INTENDED[BRANCH] * scale,
              GATES[0]: INTENDED[GATES[0]], GATES[1]: INTENDED[GATES[1]]}
    for name, final in finals.items():
        initial = final - NODE_STEP if name in NODES else 0.0
        values = np.zeros_like(t)
        for start, stop in events:
            inside = (t >= start) & (t < stop)
            values[inside] = rise(t, start, tau, final, initial)[inside]
        if off is not None:
            values[(t >= off[0]) & (t < off[1])] = PD_AMPS if name == SUPPLY else 0.0
        signals[name] = values
    return signals


def runs(tau_ramp=1e-6, tau_pd=1e-6, tau_forced=1e-6, forced_scale=None):
    schedule = Schedule()
    t = np.linspace(0, schedule.stop, 60001)
    normal = record(t, [(schedule.ramp_end, schedule.pd_high)], tau_ramp, off=(schedule.pd_high, schedule.pd_low))
    second = record(t, [(schedule.pd_low, schedule.stop)], tau_pd)
    for name in normal:
        if name != "time":
            normal[name] = np.where(t >= schedule.pd_low, second[name], normal[name])
    t_forced = np.linspace(0, schedule.forced_stop, 40001)
    forced = {name: record(t_forced, [(schedule.release, schedule.forced_stop)], tau_forced) for name in FORCED}
    if forced_scale:
        name, scale = forced_scale
        forced[name] = record(t_forced, [(schedule.release, schedule.forced_stop)], tau_forced, scale)
    return normal, forced, schedule


def node_settling(tau):
    """Settling time of a node that steps by NODE_STEP, against the 2 mV band."""
    return tau * math.log(NODE_STEP / 2e-3)


def test_exponential_settles_on_the_slowest_signal():
    print("1 us ramp, 1.5 us PD release, 0.5 us forced starts")
    normal, forced, schedule = runs(1e-6, 1.5e-6, 0.5e-6)
    figures = measure(normal, forced, INTENDED, schedule, 10e-6)
    assert figures["settle_ramp_us"] == pytest.approx(node_settling(1.0), abs=0.01)
    assert figures["settle_pd_us"] == pytest.approx(node_settling(1.5), abs=0.01)
    assert figures["settle_vp_high_us"] == pytest.approx(node_settling(0.5), abs=0.01)
    assert figures["settle_us"] == pytest.approx(node_settling(1.5), abs=0.01)
    assert figures["ipd_pulse_ua"] == pytest.approx(0.5, rel=1e-3)


def test_worst_event_in_both_orders():
    for taus in [(0.5e-6, 1.5e-6, 0.4e-6), (1.5e-6, 0.5e-6, 0.4e-6), (0.4e-6, 0.5e-6, 1.5e-6)]:
        normal, forced, schedule = runs(*taus)
        figures = measure(normal, forced, INTENDED, schedule, 10e-6)
        print(f"time constants {taus}: settle {figures['settle_us']:.3f} us")
        assert figures["settle_us"] == pytest.approx(node_settling(1.5), abs=0.01)


def test_supply_current_band_is_one_percent():
    normal, forced, schedule = runs(1e-6, 1e-6, 1e-6)
    for record_ in [normal, *forced.values()]:
        record_[SUPPLY] = np.where(record_["time"] >= schedule.pd_low, ON_AMPS, record_[SUPPLY])
    t = normal["time"]
    late = t >= schedule.pd_low
    normal[SUPPLY][late] = ON_AMPS * (1 - np.exp(-(t[late] - schedule.pd_low) / 1.2e-6))
    figures = measure(normal, forced, INTENDED, schedule, 10e-6)
    print(f"1.2 us current tail: settle after PD {figures['settle_pd_us']:.3f} us")
    assert figures["settle_pd_us"] == pytest.approx(1.2 * math.log(100), abs=0.01)


def test_wrong_end_state_gives_no_settling():
    for scale in (0.9, 1.1):
        normal, forced, schedule = runs(forced_scale=("vnc_low", scale))
        print(f"1x branch ends at {scale:g} of intended after VNC held low")
        with pytest.raises(WrongState, match="vnc_low"):
            measure(normal, forced, INTENDED, schedule, 10e-6)

    normal, forced, schedule = runs()
    forced["vp_high"][GATES[1]] = forced["vp_high"][GATES[1]] * 0.9
    with pytest.raises(WrongState, match="vp_high"):
        measure(normal, forced, INTENDED, schedule, 10e-6)

    normal, forced, schedule = runs()
    dead = dict(INTENDED, **{BRANCH: 0.0})
    with pytest.raises(MeasurementError):
        measure(normal, forced, dead, schedule, 10e-6)


def test_power_down_that_fails_gives_no_settling():
    normal, forced, schedule = runs()
    normal[SUPPLY][(normal["time"] >= schedule.pd_high) & (normal["time"] < schedule.pd_low)] = 3e-3
    figures = measure(normal, forced, INTENDED, schedule, 10e-6)
    assert "settle_us" not in figures
    assert figures["ipd_pulse_ua"] == pytest.approx(3000, rel=1e-3)


def write_folder(folder, normal, forced, intended=INTENDED):
    def columns(signals):
        return {name: values for name, values in signals.items() if name != "time"}
    write_wrdata(folder / "startup.dat", "time", normal["time"], columns(normal))
    for name, signals in forced.items():
        write_wrdata(folder / f"forced_{name}.dat", "time", signals["time"], columns(signals))
    write_wrdata(folder / "intended.dat", "vsup#branch", [-ON_AMPS],
                 {"branch": [intended[BRANCH]], "vp": [intended[GATES[0]]], "vnc": [intended[GATES[1]]]})


def thin(signals, step=20):
    return {name: values[::step] for name, values in signals.items()}


def test_command_line(tmp_path):
    normal, forced, _ = runs(1e-6, 1e-6, 1e-6)
    good = tmp_path / "good"
    good.mkdir()
    write_folder(good, thin(normal), {name: thin(signals) for name, signals in forced.items()})
    result = run_cli("ellna.settle", good)
    assert result.returncode == 0 and "settle_us = " in result.stdout

    # a forced start that ends in a wrong state prints no figure
    normal, forced, _ = runs(forced_scale=("vp_low", 0.5))
    wrong = tmp_path / "wrong"
    wrong.mkdir()
    write_folder(wrong, thin(normal), {name: thin(signals) for name, signals in forced.items()})
    result = run_cli("ellna.settle", wrong)
    assert result.returncode == 0 and "settle_us =" not in result.stdout


def test_missing_or_garbled_inputs_fail(tmp_path):
    normal, forced, schedule = runs()
    with pytest.raises(MeasurementError):
        measure({name: values[: len(values) // 2] for name, values in normal.items()}, forced, INTENDED, schedule, 10e-6)

    # missing forced run, garbled file, intended point with two rows
    folder = tmp_path / "runs"
    folder.mkdir()
    write_folder(folder, thin(normal), {name: thin(signals) for name, signals in forced.items()})
    (folder / "forced_vnc_high.dat").unlink()
    assert run_cli("ellna.settle", folder).returncode != 0
    shutil.copy(CASES / "garbled_tran.txt", folder / "forced_vnc_high.dat")
    assert run_cli("ellna.settle", folder).returncode != 0
    write_folder(folder, thin(normal), {name: thin(signals) for name, signals in forced.items()})
    write_wrdata(folder / "intended.dat", "vsup#branch", [-1.0, -2.0],
                 {"branch": [1e-4, 1e-4], "vp": [0.5, 0.5], "vnc": [1.1, 1.1]})
    assert run_cli("ellna.settle", folder).returncode != 0
    assert run_cli("ellna.settle", tmp_path / "missing").returncode != 0


def test_bleed_gate_starts_are_judged(tmp_path):
    print("PG held at each rail: a slow release sets settle_us, a wrong end state voids it")
    assert {"pg_high", "pg_low"} <= set(FORCED)
    for slow, fast in (("pg_high", "pg_low"), ("pg_low", "pg_high")):
        normal, forced, schedule = runs(0.5e-6, 0.5e-6, 0.5e-6)
        forced[slow] = record(forced[slow]["time"], [(schedule.release, schedule.forced_stop)], 1.5e-6)
        figures = measure(normal, forced, INTENDED, schedule, 10e-6)
        assert figures[f"settle_{slow}_us"] == pytest.approx(node_settling(1.5), abs=0.01)
        assert figures[f"settle_{fast}_us"] == pytest.approx(node_settling(0.5), abs=0.01)
        assert figures["settle_us"] == pytest.approx(node_settling(1.5), abs=0.01)

    for name in ("pg_high", "pg_low"):
        normal, forced, schedule = runs(forced_scale=(name, 0.8))
        with pytest.raises(WrongState, match=name):
            measure(normal, forced, INTENDED, schedule, 10e-6)

    # a folder without the PG runs is refused
    normal, forced, _ = runs()
    folder = tmp_path / "runs"
    folder.mkdir()
    write_folder(folder, thin(normal), {name: thin(signals) for name, signals in forced.items()})
    (folder / "forced_pg_low.dat").unlink()
    result = run_cli("ellna.settle", folder)
    assert result.returncode != 0 and "settle_us" not in result.stdout


@pytest.mark.parametrize("name", ["pg_high", "pg_low", "vp_high"])
@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_stage1_left_elsewhere_gives_no_settling(name, scale):
    # A bleed loop latched at a rail leaves the bias alone and moves D1.
    normal, forced, schedule = runs()
    forced[name][NODES[1]] = forced[name][NODES[1]] * scale
    print(f"D1 ends at {scale:g} of its value after the ramp in {name}")
    with pytest.raises(WrongState, match=name):
        measure(normal, forced, INTENDED, schedule, 10e-6)

    normal, forced, schedule = runs()
    late = normal["time"] >= schedule.pd_low
    normal[NODES[0]][late] = normal[NODES[0]][late] * scale
    with pytest.raises(WrongState, match="PD release"):
        measure(normal, forced, INTENDED, schedule, 10e-6)
