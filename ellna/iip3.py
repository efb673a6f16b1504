"""Two-tone intercept"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from ellna.reader import MeasurementError, check_waveform, read_wrdata

OHMS = 50.0
ORDER = 5
POINTS_PER_PERIOD = 16
STEPS_PER_PERIOD = 20
SETTLED_DB = 0.1

# An IM3 product below -120 dBc is rounding in the record and its resampling,
# not distortion, and would give an intercept at no meaningful power.
FLOOR = 1e-6


@dataclass(frozen=True)
class TwoTone:
    """Figures of one two-tone window, powers in dBm and gains in dB."""

    pin_dbm: float
    gain_db: float
    iip3_lower_dbm: float
    iip3_upper_dbm: float
    im3_lower_dbc: float
    im3_upper_dbc: float
    residual: float

    @property
    def iip3_dbm(self):
        return min(self.iip3_lower_dbm, self.iip3_upper_dbm)

    @property
    def oip3_dbm(self):
        return self.iip3_dbm + self.gain_db

    @property
    def worse(self):
        return "lower" if self.iip3_lower_dbm <= self.iip3_upper_dbm else "upper"


def fit_frequencies(f1, f2, window, order=ORDER):
    """Tones, IM3 products and every other product up to order, in Hz.

    The first four are f_low, f_high, 2 f_low - f_high and 2 f_high - f_low.
    Each must lie at least one bin (1/window) from every other product, so
    that the fit can tell them apart.
    """
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise MeasurementError(f"two-tone needs two different positive tones, got {f1:g} and {f2:g} Hz")
    low, high = sorted((f1, f2))
    wanted = [low, high, 2 * low - high, 2 * high - low]
    if wanted[2] <= 0:
        raise MeasurementError(f"lower IM3 product 2*{low:g} - {high:g} Hz is not above zero")
    # allow for rounding in a window taken from the record's time scale
    bin_hz = (1 - 1e-6) / window

    # list the other products
    others = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            frequency = m * low + n * high
            if abs(m) + abs(n) <= order and frequency > 0.5 * bin_hz:
                others.add(frequency)

    # keep one column for products closer than a bin
    kept = []
    for frequency in wanted:
        if any(abs(frequency - other) < bin_hz for other in kept):
            raise MeasurementError(f"tones {low:g} and {high:g} Hz put two wanted products within one bin")
        kept.append(frequency)
    for frequency in sorted(others):
        near = [other for other in kept if abs(frequency - other) < bin_hz]
        if not near:
            kept.append(frequency)
        elif any(other in wanted and abs(frequency - other) > 1e-6 * bin_hz for other in near):
            raise MeasurementError(
                f"a product at {frequency:g} Hz lies within one bin of a wanted product, "
                "so the tone plan or the window must change")
    return kept


def phasors(t, v, frequencies, start, stop):
    """Least-squares phasors a - jb of a cos + b sin at the frequencies over start..stop.

    The record is resampled onto a uniform grid before the fit, and an
    offset and a ramp are fitted with the tones, so a slow drift of the
    bias does not leak into them. Returns the phasors and the RMS of
    what the fit leaves.
    """
    first = max(int(np.searchsorted(t, start, side="right")) - 2, 0)
    last = min(int(np.searchsorted(t, stop, side="left")) + 2, t.size)
    count = int(math.ceil((stop - start) * max(frequencies) * POINTS_PER_PERIOD))
    grid = start + (stop - start) * np.arange(count) / count
    samples = CubicSpline(t[first:last], v[first:last])(grid)

    middle = 0.5 * (start + stop)
    columns = [np.ones_like(grid), (grid - middle) / (stop - start)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    cosine, sine = weights[2:].reshape(-1, 2).T
    misfit = float(np.sqrt(np.mean((samples - basis @ weights) ** 2)))
    return cosine - 1j * sine, misfit


def amplitudes(t, v, frequencies, start, stop):
    """Least-squares amplitudes at the frequencies over start..stop, and the RMS of what the fit leaves."""
    values, misfit = phasors(t, v, frequencies, start, stop)
    return np.abs(values), misfit


def dbm(amplitude, ohms):
    """Power in dBm of a sine of this peak amplitude in ohms."""
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def measure_window(t, source, output, f1, f2, start, stop, source_ohms=OHMS, load_ohms=OHMS):
    """Two-tone figures over one window.

    The source is the EMF behind source_ohms, so the input power of a tone
    is the power available from it. The output is the voltage across
    load_ohms.
    """
    frequencies = fit_frequencies(f1, f2, stop - start)
    source_amplitudes, _ = amplitudes(t, source, frequencies, start, stop)
    output_amplitudes, misfit = amplitudes(t, output, frequencies, start, stop)
    tone_low, tone_high = source_amplitudes[:2]
    out_low, out_high, im3_lower, im3_upper = output_amplitudes[:4]
    if not (tone_low > 0 and tone_high > 0 and out_low > 0 and out_high > 0):
        raise MeasurementError("a tone is missing from the source or the output")
    for name, product, tone in (("lower", im3_lower, min(out_low, out_high)),
                                ("upper", im3_upper, min(out_low, out_high))):
        if product < FLOOR * tone:
            raise MeasurementError(f"{name} IM3 product is below the record's rounding, no intercept")

    # refer the products to the available input power of each tone
    pin_low = dbm(tone_low / 2, source_ohms)
    pin_high = dbm(tone_high / 2, source_ohms)
    pout_low = dbm(out_low, load_ohms)
    pout_high = dbm(out_high, load_ohms)
    gain = 0.5 * ((pout_low - pin_low) + (pout_high - pin_high))
    p_lower = dbm(im3_lower, load_ohms)
    p_upper = dbm(im3_upper, load_ohms)
    return TwoTone(
        pin_dbm=0.5 * (pin_low + pin_high),
        gain_db=gain,
        iip3_lower_dbm=0.5 * (gain + 2 * pin_low + pin_high - p_lower),
        iip3_upper_dbm=0.5 * (gain + pin_low + 2 * pin_high - p_upper),
        im3_lower_dbc=p_lower - pout_low,
        im3_upper_dbc=p_upper - pout_high,
        residual=misfit / min(im3_lower, im3_upper),
    )


def two_tone(t, source, output, f1, f2, periods=1, source_ohms=OHMS, load_ohms=OHMS, settled_db=SETTLED_DB):
    """Two-tone figures from the last window of a record, once settled.

    The window is a whole number of periods of the tone spacing. The same
    figures are taken over the window before it, and the record is refused
    when the intercepts or the gain of the two windows differ by more than
    settled_db, or when what the fit leaves is as large as an IM3 product.
    """
    t, source = check_waveform(t, source, "source record", least=8)
    _, output = check_waveform(t, output, "output record", least=8)
    if int(periods) != periods or periods < 1:
        raise MeasurementError("window must be a whole number of periods of the tone spacing")
    window = periods / abs(f2 - f1) if f1 != f2 else math.inf
    if not math.isfinite(window):
        raise MeasurementError("two-tone needs two different tones")
    if t[-1] - 2 * window < t[0]:
        raise MeasurementError(
            f"record of {t[-1] - t[0]:g} s is shorter than two windows of {window:g} s")
    step = float(np.max(np.diff(t[t >= t[-1] - 2 * window])))
    if step > 1 / (STEPS_PER_PERIOD * max(f1, f2)):
        raise MeasurementError(
            f"time step of {step:g} s is too coarse for a tone at {max(f1, f2):g} Hz")

    # measure the last two windows
    stop = t[-1]
    before = measure_window(t, source, output, f1, f2, stop - 2 * window, stop - window, source_ohms, load_ohms)
    last = measure_window(t, source, output, f1, f2, stop - window, stop, source_ohms, load_ohms)
    moves = {
        "lower intercept": last.iip3_lower_dbm - before.iip3_lower_dbm,
        "upper intercept": last.iip3_upper_dbm - before.iip3_upper_dbm,
        "gain": last.gain_db - before.gain_db,
    }
    for name, move in moves.items():
        if abs(move) > settled_db:
            raise MeasurementError(
                f"{name} moved {move:+.3f} dB between the last two windows, the record has not settled")
    if last.residual >= 1:
        raise MeasurementError(
            f"the fit leaves {last.residual:.2f} times the smaller IM3 product, "
            "the output holds more than the two tones and their products")
    return last


def figures(result):
    """Printable figures of a two-tone result."""
    return {
        "iip3_dbm": result.iip3_dbm,
        "oip3_dbm": result.oip3_dbm,
        "iip3_lower_dbm": result.iip3_lower_dbm,
        "iip3_upper_dbm": result.iip3_upper_dbm,
        "pin_dbm": result.pin_dbm,
        "gain_db": result.gain_db,
        "im3_lower_dbc": result.im3_lower_dbc,
        "im3_upper_dbc": result.im3_upper_dbc,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.iip3",
        description="Print the third-order intercept of a two-tone transient run written by wrdata.")
    parser.add_argument("file", help="wrdata file of the transient run")
    parser.add_argument("--f1", type=float, required=True, help="first tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="second tone in Hz")
    parser.add_argument("--source", required=True, help="vector of the source EMF")
    parser.add_argument("--output", required=True, help="vector across the load")
    parser.add_argument("--periods", type=int, default=1, help="window in periods of the tone spacing (default 1)")
    parser.add_argument("--source-ohms", type=float, default=OHMS, help="source resistance (default 50)")
    parser.add_argument("--load-ohms", type=float, default=OHMS, help="load resistance (default 50)")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        result = two_tone(data.scale, data.vector(args.source), data.vector(args.output),
                          args.f1, args.f2, args.periods, args.source_ohms, args.load_ohms)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures(result).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
