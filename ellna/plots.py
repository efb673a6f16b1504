"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ellna.noise import nf_db
from ellna.reader import MeasurementError, read_wrdata
from ellna.sparams import magnitude_db, read_sparams


def plot_run(folder, target, title):
    freq, s = read_sparams(Path(folder) / "band.dat")
    noise = read_wrdata(Path(folder) / "noise.dat")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for (row, column), label in [((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")]:
        top.plot(freq / 1e9, magnitude_db(s[:, row, column]), label=label)
    top.axvspan(0.4, 2.5, color="0.92")
    top.set_ylabel("dB")
    top.set_ylim(-30, 20)
    top.legend(loc="lower left")
    top.grid(True)
    top.set_title(title)

    bottom.plot(noise.scale / 1e9, nf_db(noise.scale, noise.vector("inoise_spectrum")), label="NF")
    bottom.axhline(4.5, color="r", linestyle="--", label="limit")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlim(0, 5)
    bottom.legend(loc="upper right")
    bottom.grid(True)

    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.plots", description="Plot S-parameters and noise figure of a trim bench run.")
    parser.add_argument("folder", help="run folder of the trim bench with band.dat and noise.dat")
    parser.add_argument("target", help="PNG file to write")
    parser.add_argument("--title", default="Ellna after trim, schematic")
    args = parser.parse_args(argv)
    try:
        plot_run(args.folder, args.target, args.title)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
