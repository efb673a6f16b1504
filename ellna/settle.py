"""Bias settling time"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ellna.reader import MeasurementError, check_waveform, read_wrdata

CURRENT_BAND = 0.01
VOLTAGE_BAND = 2e-3
TOLERANCE = 0.03

SUPPLY = "idd"
NODES = ("v(xdut.xcore.xlna1.g1)", "v(xdut.xcore.d1)")
BRANCH = "branch"
GATES = ("v(xdut.xcore.xbias.vp)", "v(xdut.xcore.xbias.vnc)")
FORCED = ("vp_high", "vp_low", "vnc_high", "vnc_low", "pg_high", "pg_low")


@dataclass
class Schedule:
    ramp_end: float = 20e-6
    pd_high: float = 40e-6
    pd_low: float = 45e-6
    stop: float = 60e-6
    release: float = 20e-6
    forced_stop: float = 40e-6
    average: float = 1e-6


class WrongState(Exception):
    pass


def mean_between(t, values, start, stop):
    inside = (t >= start) & (t < stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def last_outside(t, values, event, end, band, average):
    """Last time after event when values leave band around their mean over the last average before end."""
    final = mean_between(t, values, end - average, end)
    window = (t >= event) & (t < end)
    outside = np.abs(values[window] - final) > band(final)
    if not outside.any():
        return event
    last = float(t[window][np.nonzero(outside)[0][-1]])
    if last >= end - average:
        raise MeasurementError(f"still moving at {last:g} s")
    return last


def settling_time(record, event, end, average):
    """Time from event until the supply current and the stage-1 nodes have settled."""
    t = record["time"]
    latest = last_outside(t, record[SUPPLY], event, end, lambda final: CURRENT_BAND * abs(final), average)
    for name in NODES:
        latest = max(latest, last_outside(t, record[name], event, end, lambda final: VOLTAGE_BAND, average))
    return latest - event


def check_state(record, end, intended, average, label):
    """Raise WrongState unless the 1x branch and the loop gates end near their intended values."""
    for name in (BRANCH, *GATES):
        final = mean_between(record["time"], record[name], end - average, end)
        target = intended[name]
        if abs(final - target) > TOLERANCE * abs(target):
            raise WrongState(f"{label}: {name} ends at {final:.4g}, intended {target:.4g}")


def check_nodes(record, end, reference, average, label):
    """Raise WrongState unless G1 and D1 end near where the ramp left them.

    The bias gates alone cannot show a bleed loop that latched, since PG does not reach the bias block.
    """
    for name in NODES:
        final = mean_between(record["time"], record[name], end - average, end)
        if abs(final - reference[name]) > TOLERANCE * abs(reference[name]):
            raise WrongState(f"{label}: {name} ends at {final:.4g} V, {reference[name]:.4g} V after the ramp")


def measure(normal, forced, intended, schedule, pd_limit):
    """Settling times after the ramp, after PD falls and after each forced start."""
    if abs(intended[BRANCH]) <= 0:
        raise MeasurementError("intended 1x-branch current is zero")
    runs = [("normal start", normal, schedule.stop)] + [(name, record, schedule.forced_stop) for name, record in forced.items()]
    for label, record, stop in runs:
        t = record["time"]
        if t[0] > 0 or t[-1] < stop * (1 - 1e-9):
            raise MeasurementError(f"{label}: record {t[0]:g}..{t[-1]:g} s does not cover 0..{stop:g} s")

    # check every end state
    check_state(normal, schedule.pd_high, intended, schedule.average, "ramp")
    check_state(normal, schedule.stop, intended, schedule.average, "PD release")
    for name, record in forced.items():
        check_state(record, schedule.forced_stop, intended, schedule.average, name)

    # check the stage-1 nodes against the ramp
    t = normal["time"]
    reference = {name: mean_between(t, normal[name], schedule.pd_high - schedule.average, schedule.pd_high) for name in NODES}
    check_nodes(normal, schedule.stop, reference, schedule.average, "PD release")
    for name, record in forced.items():
        check_nodes(record, schedule.forced_stop, reference, schedule.average, name)

    # settle after each event
    t = normal["time"]
    figures = {"ipd_pulse_ua": 1e6 * abs(mean_between(t, normal[SUPPLY], schedule.pd_low - schedule.average, schedule.pd_low))}
    figures["settle_ramp_us"] = 1e6 * settling_time(normal, schedule.ramp_end, schedule.pd_high, schedule.average)
    figures["settle_pd_us"] = 1e6 * settling_time(normal, schedule.pd_low, schedule.stop, schedule.average)
    for name, record in forced.items():
        figures[f"settle_{name}_us"] = 1e6 * settling_time(record, schedule.release, schedule.forced_stop, schedule.average)
    if figures["ipd_pulse_ua"] < pd_limit * 1e6:
        figures["settle_us"] = max(value for key, value in figures.items() if key.startswith("settle_"))
    return figures


def load(path):
    data = read_wrdata(path)
    record = {"time": data.scale}
    for name in (SUPPLY, *NODES, BRANCH, *GATES):
        _, record[name] = check_waveform(data.scale, data.vector(name), f"{path}: {name}")
    return record


def load_intended(path):
    data = read_wrdata(path)
    intended = {}
    for name, column in ((BRANCH, BRANCH), (GATES[0], "vp"), (GATES[1], "vnc")):
        values = np.asarray(data.vector(column), dtype=float)
        if values.size != 1:
            raise MeasurementError(f"{path}: {column} has {values.size} values, an operating point has one")
        intended[name] = float(values[0])
    return intended


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.settle", description="Print the bias settling times of the start-up runs written by wrdata.")
    parser.add_argument("folder", help="folder with startup.dat, intended.dat and forced_*.dat")
    parser.add_argument("--pd-limit", type=float, default=10e-6, help="largest supply current with PD high, in A")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    try:
        intended = load_intended(folder / "intended.dat")
        normal = load(folder / "startup.dat")
        forced = {name: load(folder / f"forced_{name}.dat") for name in FORCED}
        print(f"intended 1x branch {intended[BRANCH] * 1e6:.2f} uA, VP {intended[GATES[0]]:.4f} V, VNC {intended[GATES[1]]:.4f} V")
        figures = measure(normal, forced, intended, Schedule(), args.pd_limit)
    except WrongState as error:
        print(f"{error}, no settle_us")
        return 0
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if "settle_us" not in figures:
        print(f"supply current with PD high stayed at {figures['ipd_pulse_ua']:.1f} uA, no settle_us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
