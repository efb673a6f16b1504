"""S-parameter band figures"""

import argparse
import sys

import numpy as np
import skrf

from ellna.reader import (MeasurementError, band_values, check_sweep,
                          interpolate_at, read_wrdata)

F_LO = 0.4e9
F_HI = 2.5e9
F_MID = 1.5e9

FIGURES = ("s21_min_db", "flatness_db", "s21_1g5_db", "s11_max_db",
           "s22_max_db", "s21_0g4_db", "s11_0g4_db", "s21_droop_0g4_db", "s12_1g5_db", "s12_max_db")

PORT_VECTORS = (("s_1_1", 0, 0), ("s_2_1", 1, 0), ("s_1_2", 0, 1), ("s_2_2", 1, 1))


def network(freq, s, z0=50.0):
    """Wrap a sweep in a scikit-rf Network after checking its shape."""
    freq, s = check_sweep(freq, s, "S-matrix")
    if s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-matrix has shape {s.shape}, expected (N, 2, 2)")
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    return skrf.Network(frequency=frequency, s=s.astype(complex), z0=z0)


def magnitude_db(values):
    # Floor the magnitude at 1e-30 because ideal networks give exact zeros,
    # which would turn the dB interpolation into NaN.
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def band_figures(freq, s, f_lo=F_LO, f_hi=F_HI, f_mid=F_MID):
    """Band figures of a two-port, in dB, keyed by the names in FIGURES."""
    net = network(freq, s)
    freq = net.f
    s21 = magnitude_db(net.s[:, 1, 0])
    s11 = magnitude_db(net.s[:, 0, 0])
    s22 = magnitude_db(net.s[:, 1, 1])
    s12 = magnitude_db(net.s[:, 0, 1])

    s21_band = band_values(freq, s21, f_lo, f_hi)
    s21_mid = interpolate_at(freq, s21, f_mid)
    s21_lo = interpolate_at(freq, s21, f_lo)
    return {
        "s21_min_db": float(s21_band.min()),
        "flatness_db": float(np.ptp(s21_band) / 2),
        "s21_1g5_db": s21_mid,
        "s11_max_db": float(band_values(freq, s11, f_lo, f_hi).max()),
        "s22_max_db": float(band_values(freq, s22, f_lo, f_hi).max()),
        "s21_0g4_db": s21_lo,
        "s11_0g4_db": interpolate_at(freq, s11, f_lo),
        "s21_droop_0g4_db": s21_mid - s21_lo,
        "s12_1g5_db": interpolate_at(freq, s12, f_mid),
        "s12_max_db": float(band_values(freq, s12, f_lo, f_hi).max()),
    }


def read_sparams(path):
    """Frequency and (N, 2, 2) S-matrix from a wrdata file of an sp analysis."""
    data = read_wrdata(path)
    s = np.empty((data.scale.size, 2, 2), dtype=complex)
    for name, row, column in PORT_VECTORS:
        s[:, row, column] = data.vector(name)
    return data.scale, s


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.sparams",
        description="Print the band figures of an sp analysis written by wrdata.")
    parser.add_argument("file", help="wrdata file with s_1_1, s_2_1, s_1_2 and s_2_2")
    args = parser.parse_args(argv)

    try:
        figures = band_figures(*read_sparams(args.file))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
