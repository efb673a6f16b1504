"""Bias settling time"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from ellna.reader import MeasurementError, check_waveform, read_wrdata

BAND = 0.02
ALIVE_AMPS = 2e-3


@dataclass
class Schedule:
    ramp_end: float = 20e-6
    pd_high: float = 40e-6
    pd_low: float = 45e-6
    stop: float = 60e-6
    average: float = 1e-6


def mean_between(t, i, start, stop):
    inside = (t >= start) & (t < stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(i[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def settling_time(t, i, event, end, average=1e-6, band=BAND):
    """Time from event until i stays within band of its mean over the last average before end."""
    final = mean_between(t, i, end - average, end)
    if abs(final) < ALIVE_AMPS:
        raise DeadBias(f"supply current {final * 1e3:.3f} mA before {end:g} s, the bias never started")
    window = (t >= event) & (t < end)
    outside = np.abs(i[window] - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = t[window][np.nonzero(outside)[0][-1]]
    if last >= end - average:
        raise MeasurementError(f"current still outside the {100 * band:g}% band at {last:g} s")
    return float(last - event)


class DeadBias(Exception):
    pass


def measure(t, i, schedule, pd_limit):
    """Settling times after the ramp and after PD falls, and the current while PD is high."""
    t, i = check_waveform(t, i, "supply current")
    if t[0] > 0 or t[-1] < schedule.stop * (1 - 1e-9):
        raise MeasurementError(f"record {t[0]:g}..{t[-1]:g} s does not cover 0..{schedule.stop:g} s")

    figures = {"ipd_pulse_ua": 1e6 * abs(mean_between(t, i, schedule.pd_low - schedule.average, schedule.pd_low))}
    figures["settle_ramp_us"] = 1e6 * settling_time(t, i, schedule.ramp_end, schedule.pd_high, schedule.average)
    figures["settle_pd_us"] = 1e6 * settling_time(t, i, schedule.pd_low, schedule.stop, schedule.average)
    if figures["ipd_pulse_ua"] < pd_limit * 1e6:
        figures["settle_us"] = max(figures["settle_ramp_us"], figures["settle_pd_us"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.settle", description="Print the bias settling time of a start-up run written by wrdata.")
    parser.add_argument("file", help="wrdata file with the supply current idd")
    parser.add_argument("--vector", default="idd", help="supply current vector (default idd)")
    parser.add_argument("--pd-limit", type=float, default=10e-6, help="largest supply current with PD high, in A")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        figures = measure(data.scale, data.vector(args.vector), Schedule(), args.pd_limit)
    except DeadBias as error:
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
