"""Stability checks"""

import argparse
import sys

import numpy as np

from ellna.reader import MeasurementError, check_waveform, read_wrdata
from ellna.sparams import read_sparams


def _split(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-matrix has shape {s.shape}, expected (N, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-matrix contains values that are not finite")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def mu(s):
    """Edwards-Sinsky mu (load side) per frequency of an (N, 2, 2) S-matrix."""
    s11, s12, s21, s22 = _split(s)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    return _ratio(1 - np.abs(s11) ** 2, denominator)


def mu_prime(s):
    """Edwards-Sinsky mu' (source side) per frequency of an (N, 2, 2) S-matrix."""
    s11, s12, s21, s22 = _split(s)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s11 - delta * np.conj(s22)) + np.abs(s12 * s21)
    return _ratio(1 - np.abs(s22) ** 2, denominator)


def _ratio(numerator, denominator):
    if np.any(denominator == 0):
        raise MeasurementError("mu is undefined where the denominator is zero")
    return numerator / denominator


def mu_min(paths):
    """Lowest mu over every point of every sp file."""
    if not paths:
        raise MeasurementError("no S-parameter files given")
    return min(float(mu(read_sparams(path)[1]).min()) for path in paths)


def settled(t, v, t_kick, window=20e-9, fraction=0.01):
    """True if the ringing after a kick at t_kick has died down after window.

    The peak is the largest deviation from the level before the kick. A
    quadratic in time is fitted to the record later than t_kick + window,
    and what it leaves is the ringing, which must stay below fraction times
    the peak.
    """
    t, v = check_waveform(t, v, "kick waveform")
    if not t[0] < t_kick < t[-1]:
        raise MeasurementError(
            f"kick at {t_kick:g} s is outside the record {t[0]:g}..{t[-1]:g} s")

    # level before the kick
    before = t <= t_kick
    baseline = np.interp(t_kick, t, v) if before.sum() < 2 else \
        np.trapezoid(v[before], t[before]) / (t[before][-1] - t[before][0])

    # Treat a peak below 1 ppm of the node level as no response at all,
    # because wrdata prints only 8 digits and the late check would then
    # compare rounding noise with itself.
    peak = np.abs(v[t >= t_kick] - baseline).max()
    if peak <= 1e-6 * np.abs(v).max():
        raise MeasurementError("waveform does not respond to the kick")

    # Remove the slow tail of the coupling capacitors with a quadratic, so
    # that only what oscillates is judged.
    late = t > t_kick + window
    if late.sum() < 16:
        raise MeasurementError(
            f"record ends at {t[-1]:g} s, too soon after the window closes at "
            f"{t_kick + window:g} s")
    grid = np.linspace(t[late][0], t[-1], 4 * late.sum())
    wave = np.interp(grid, t, v)
    scaled = (grid - grid[0]) / (grid[-1] - grid[0])
    trend = np.polynomial.polynomial.polyfit(scaled, wave, 2)
    ringing = np.abs(wave - np.polynomial.polynomial.polyval(scaled, trend)).max()
    return bool(ringing < fraction * peak)


def rung(paths, vector, t_kick, window=20e-9, fraction=0.01):
    """Kick records, among paths, whose waveform still rings after the window."""
    if not paths:
        raise MeasurementError("no kick records given")
    found = []
    for path in paths:
        data = read_wrdata(path)
        wave = data.vector(vector)
        if np.iscomplexobj(wave):
            raise MeasurementError(f"{path}: {vector} is complex, not a waveform")
        if not settled(data.scale, wave, t_kick, window, fraction):
            found.append(path)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.stability",
        description="Print mu_min over sp files once every kick waveform has settled.")
    parser.add_argument("--sp", nargs="+", required=True, metavar="FILE",
                        help="wrdata files of sp analyses")
    parser.add_argument("--kick", nargs="+", required=True, metavar="FILE",
                        help="wrdata files of transient kick runs")
    parser.add_argument("--vector", required=True, help="waveform to check in each kick file")
    parser.add_argument("--t-kick", type=float, required=True, metavar="SECONDS",
                        help="time of the current kick")
    parser.add_argument("--window", type=float, default=20e-9, metavar="SECONDS",
                        help="settling window after the kick (default 20 ns)")
    parser.add_argument("--fraction", type=float, default=0.01,
                        help="allowed late deviation as a fraction of the peak (default 0.01)")
    args = parser.parse_args(argv)

    try:
        lowest = mu_min(args.sp)
        rang = rung(args.kick, args.vector, args.t_kick, args.window, args.fraction)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if rang:
        for path in rang:
            print(f"kick response in {path} rang past {args.window:g} s, no mu_min")
        return 0
    print(f"mu_min = {lowest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
