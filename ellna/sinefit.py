"""Sine fit and tone gain"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from ellna.reader import MeasurementError, check_waveform, read_wrdata

POINTS_PER_PERIOD = 128
RESIDUAL_LIMIT = 0.03
HARMONICS = 3


@dataclass(frozen=True)
class SineFit:
    """v(t) = offset + amplitude * sin(2 pi freq t + phase)"""

    amplitude: float
    phase: float
    offset: float
    residual: float


def fit_sine(t, v, freq, periods=20, harmonics=HARMONICS):
    """Least-squares fit of a sine of known frequency to the last periods.

    The record is resampled onto a uniform grid of whole periods before the
    fit. Harmonics up to the given order are fitted with the tone, so the
    amplifier's own distortion is not taken for ringing. The residual is the
    RMS of what is left, as a fraction of the fundamental amplitude.
    """
    t, v = check_waveform(t, v, least=4)
    if not freq > 0 or int(periods) != periods or periods < 1 or harmonics < 1:
        raise MeasurementError("fit needs a positive frequency and a whole number of periods")

    start = t[-1] - periods / freq
    if start < t[0]:
        raise MeasurementError(
            f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods "
            f"at {freq:g} Hz")

    # resample the window
    first = max(int(np.searchsorted(t, start, side="right")) - 2, 0)
    window_t = t[first:]
    window_v = v[first:]
    if window_t.size < 4:
        raise MeasurementError("too few samples in the fit window")
    count = int(periods) * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * freq)
    samples = CubicSpline(window_t, window_v)(grid)

    # fit the tone, its harmonics and the offset
    angle = 2 * np.pi * freq * grid
    columns = [np.ones_like(grid)]
    for order in range(1, int(harmonics) + 1):
        columns += [np.sin(order * angle), np.cos(order * angle)]
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    offset, sine, cosine = weights[:3]
    amplitude = math.hypot(sine, cosine)
    misfit = float(np.sqrt(np.mean((samples - basis @ weights) ** 2)))
    residual = misfit / amplitude if amplitude > 0 else math.inf
    return SineFit(amplitude, math.atan2(cosine, sine), float(offset), residual)


def gain_db(source_amplitude, output_amplitude):
    """Transducer gain from the source EMF amplitude and the load amplitude.

    The factor 2 refers the EMF to the available voltage at a matched port.
    """
    if not (source_amplitude > 0 and output_amplitude > 0):
        raise MeasurementError("gain needs positive source and output amplitudes")
    return 20 * math.log10(2 * output_amplitude / source_amplitude)


def tone_gain(t, source, output, freq, periods=20, limit=RESIDUAL_LIMIT, harmonics=HARMONICS):
    """Gain in dB and both fits, with the gain None when a fit is poor."""
    source_fit = fit_sine(t, source, freq, periods, harmonics)
    output_fit = fit_sine(t, output, freq, periods, harmonics)
    if source_fit.residual > limit or output_fit.residual > limit:
        return None, source_fit, output_fit
    return gain_db(source_fit.amplitude, output_fit.amplitude), source_fit, output_fit


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.sinefit",
        description="Print the gain of a tone from a transient run written by wrdata.")
    parser.add_argument("file", help="wrdata file of the transient run")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=20, help="periods to fit (default 20)")
    parser.add_argument("--source", required=True, help="vector of the source EMF")
    parser.add_argument("--output", required=True, help="vector across the load")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        gain, source_fit, output_fit = tone_gain(
            data.scale, data.vector(args.source), data.vector(args.output),
            args.freq, args.periods)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if gain is None:
        print(f"fit residual too large (source {100 * source_fit.residual:.2f}%, "
              f"output {100 * output_fit.residual:.2f}%, limit "
              f"{100 * RESIDUAL_LIMIT:.0f}%), no gain_db")
        return 0
    print(f"gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
