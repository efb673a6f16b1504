"""Datasheet tables and plots"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ellna import noise, records, sparams, trim  # noqa: E402
from ellna.reader import MeasurementError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ss_1v62_85", "ff_1v98_m40", "ff_1v98_85")
PART_CORNERS = ("tt_1v80_27", "ss_1v80_27", "ff_1v80_27", "ss_lowrc_1v80_27", "ff_highrc_1v80_27", "fs_1v80_27", "sf_1v80_27")
BENCHES = ("trim", "current", "function", "stability", "startup", "headroom", "loopgain", "model")
CODES = (0, 8, 15)
WINDOW_DB = (12.25, 13.75)
BAND_HZ = (0.4e9, 2.5e9)


def limits():
    """Every row of the configuration, in its order, with its figure and bounds."""
    rows = []
    for path in (ROOT / "signoff" / "ellna.limits.toml", ROOT / "signoff" / "ellna.toml"):
        with path.open("rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "none"
    return f"{text} (stretch)" if row.get("stretch") else text


def read_values(path):
    """Row values of a signoff sim run, as {row: {where: value}}."""
    try:
        with Path(path).open(newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for entry in entries:
        try:
            values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: unreadable line {entry}") from None
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def number(value, unit):
    if unit == "code":
        return f"{value:.0f}"
    if abs(value) < 0.1:
        return f"{value:.4f}"
    return f"{value:.3f}" if unit == "" else f"{value:.2f}"


def corner_cell(found, corner, worst, unit="dB"):
    """Nominal figure at a corner, with the worst over mismatch samples (or their range, worst None) beside it.

    A row run at several codes (the current bench under --at) is read at the mid code.
    """
    nominal = {where: value for where, value in found.items()
               if where == corner or (where.startswith(f"{corner} ") and "sample" not in where)}
    if len(nominal) > 1:
        nominal = {where: value for where, value in nominal.items() if where.endswith("code=8.0")}
        if len(nominal) != 1:
            raise MeasurementError(f"several figures at {corner} and none at the mid code")
    samples = [value for where, value in found.items() if where.startswith(f"{corner} sample ")]
    parts = [number(value, unit) for value in nominal.values()]
    if samples and worst is None:
        parts.append(f"samples {number(min(samples), unit)} to {number(max(samples), unit)}")
    elif samples:
        parts.append(f"samples {number(worst(samples), unit)}")
    return ", ".join(parts) or "not run"


def row_table(runs):
    """Every row at every corner from the benches' values.csv."""
    values = {}
    for bench in BENCHES:
        values |= read_values(Path(runs) / f"ellna.sim.{bench}" / "spec" / "values.csv")
    header = ["Row", "Limit", "Unit"] + list(CORNERS) + ["Source", "Status"]
    lines = []
    for row in limits():
        found = values.get(row["name"])
        if found is None:
            raise MeasurementError(f"no values for row {row['name']}")
        # a row bounded on both sides gives the range of its samples
        worst = None if "min" in row and "max" in row else min if "min" in row else max
        unit = row.get("unit", "") or ("code" if row["figure"] == "trim.code" else "")
        cells = [corner_cell(found, corner, worst, unit) if corner in row.get("corners", CORNERS) else ""
                 for corner in CORNERS]
        source = "model" if row["figure"].startswith("model.") else "transistors, ellna_lna1 extracted"
        lines.append([row.get("about", row["name"]), limit_text(row), unit] + cells
                     + [source, status(row, found)])
    return records.table(header, lines)


def status(row, found):
    """Met, or the places where a figure misses its limit."""
    if "min" not in row and "max" not in row:
        return "no limit"
    misses = [where for where, value in found.items()
              if value < row.get("min", -np.inf) or value > row.get("max", np.inf)]
    text = "met" if not misses else "missed at " + ", ".join(sorted(misses))
    return f"{text} (stretch)" if row.get("stretch") else text


def deck_figures(path, names):
    """Figures that a deck printed into its run.log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(match) != 1:
            raise MeasurementError(f"{path}: expected one {name}, found {len(match)}")
        found[name] = float(match[0])
    return found


def current_table(runs):
    folder = Path(runs) / "ellna.sim.current" / "spec" / "current"
    lines = []
    for corner in CORNERS:
        line = [corner]
        standby = []
        for code in CODES:
            figures = deck_figures(folder / f"{corner}_code_{code:.1f}" / "run.log", ("idd_ma", "ipd_ua"))
            line.append(f"{figures['idd_ma']:.2f}")
            standby.append(figures["ipd_ua"])
        line.append(f"{max(standby):.2f}")
        lines.append(line)
    return records.table(["Corner"] + [f"Code {code} (mA)" for code in CODES] + ["PD high (uA)"], lines)


def part_table(part_root):
    lines = []
    for corner in PART_CORNERS:
        figures = records.read_figures(Path(part_root) / corner)
        for degrees in (-40, 27, 85):
            label = f"m{abs(degrees)}" if degrees < 0 else f"{degrees}"
            names = [f"s21_{label}c_{volts}_db" for volts in ("1v62", "1v80", "1v98")]
            records.need(figures, names + ["code"], corner)
            lines.append([corner, f"{figures['code']:.0f}", f"{degrees}"] + [f"{figures[name]:.2f}" for name in names])
    return records.table(["Trimmed at", "Code", "Read at (C)", "1.62 V (dB)", "1.80 V (dB)", "1.98 V (dB)"], lines)


def trim_steps(runs):
    """Sentence on the largest step between adjacent codes over the corners."""
    steps = {}
    for corner in CORNERS:
        readings = trim.parse_log(corner_folder(runs, "trim", corner) / "tester.log")
        steps[corner] = max(abs(readings[code + 1] - readings[code]) for code in range(15))
    corner = max(steps, key=steps.get)
    return f"Adjacent trim codes lie at most {steps[corner]:.2f} dB apart, at {corner}."


def corner_folder(runs, bench, corner):
    return Path(runs) / f"ellna.sim.{bench}" / "spec" / bench / corner


def style(axis, xlabel, ylabel=None):
    axis.set_xlabel(xlabel, fontsize=8)
    if ylabel:
        axis.set_ylabel(ylabel, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_sparams(runs, target):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), sharex=True)
    for corner in CORNERS:
        freq, s = sparams.read_sparams(corner_folder(runs, "trim", corner) / "band.dat")
        for axis, (row, column, name) in zip(axes, ((1, 0, "S21"), (0, 0, "S11"), (1, 1, "S22"))):
            axis.plot(freq / 1e9, sparams.magnitude_db(s[:, row, column]), label=corner, linewidth=1)
            axis.set_title(name, fontsize=9)
    for axis in axes:
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.9", zorder=0)
        style(axis, "GHz")
    axes[0].set_ylabel("dB", fontsize=8)
    axes[0].legend(fontsize=6)
    save(figure, target)


def plot_noise(runs, target):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        data = read_wrdata(corner_folder(runs, "trim", corner) / "noise.dat")
        axis.plot(data.scale / 1e9, noise.nf_db(data.scale, data.vector("inoise_spectrum")), label=corner, linewidth=1)
    axis.axhline(4.5, color="k", linewidth=0.8, linestyle="--")
    style(axis, "GHz", "NF (dB)")
    axis.legend(fontsize=6)
    save(figure, target)


def plot_trim(runs, target):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        readings = trim.parse_log(corner_folder(runs, "trim", corner) / "tester.log")
        codes = sorted(readings)
        line, = axis.plot(codes, [readings[code] for code in codes], marker="o", markersize=2.5, linewidth=1, label=corner)
        picked = trim.pick(readings)
        axis.plot([picked], [readings[picked]], marker="s", markersize=6, fillstyle="none", color=line.get_color())
    axis.axhspan(*WINDOW_DB, color="0.9", zorder=0)
    style(axis, "trim code", "S21 at 1.5 GHz (dB)")
    axis.legend(fontsize=6)
    save(figure, target)


def plot_two_tone(iip3_root, target):
    corners = [corner for corner in CORNERS if (Path(iip3_root) / "transistors" / corner).is_dir()]
    if not corners:
        raise MeasurementError(f"{iip3_root}: no transistor two-tone runs")
    figure, axes = plt.subplots(1, len(corners), figsize=(5 * len(corners), 3.4), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        figures = records.read_figures(Path(iip3_root) / "transistors" / corner)
        levels = sorted(int(match[1]) for name in figures for match in [re.match(r"gain_m(\d+)_db$", name)] if match)
        pin = np.array([-level for level in levels], dtype=float)
        pout = np.array([-level + figures[f"gain_m{level}_db"] for level in levels])
        im3 = pout + np.array([max(figures[f"im3_lower_m{level}_dbc"], figures[f"im3_upper_m{level}_dbc"]) for level in levels])
        axis.plot(pin, pout, "o", color="C0", label="tone, transistors")
        axis.plot(pin, im3, "s", color="C3", label="IM3, transistors")

        with (Path(iip3_root) / "model" / corner / "model_sweep.csv").open(newline="") as handle:
            sweep = list(csv.DictReader(handle))
        if not sweep:
            raise MeasurementError(f"{iip3_root}: empty model sweep at {corner}")
        model_pin = np.array([float(entry["pin_dbm"]) for entry in sweep])
        axis.plot(model_pin, [float(entry["pout_dbm"]) for entry in sweep], color="C0", linewidth=1, label="tone, model")
        axis.plot(model_pin, [float(entry["im3_dbm"]) for entry in sweep], color="C3", linewidth=1, label="IM3, model")
        axis.set_title(f"{corner}, 1.500 and 1.520 GHz", fontsize=9)
        style(axis, "input power a tone (dBm)", "output power (dBm)")
        axis.legend(fontsize=6)
    save(figure, target)


def area(path):
    """Width, height and area of the drawn core from the drawing script's report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(r"ellna_lna1: ([\d.]+) x ([\d.]+) um, (\d+) um2", text)
    if not match:
        raise MeasurementError(f"{path}: no size of ellna_lna1")
    return float(match[1]), float(match[2]), int(match[3])


def write(runs, iip3_root, part_root, area_report, out, command, commit):
    out = Path(out)
    plot_sparams(runs, out / "datasheet_sparams.png")
    plot_noise(runs, out / "datasheet_nf.png")
    plot_trim(runs, out / "datasheet_trim.png")
    plot_two_tone(iip3_root, out / "datasheet_twotone.png")
    settle = read_values(Path(runs) / "ellna.sim.startup" / "spec" / "values.csv")["startup"]
    width, height, square = area(area_report)
    text = "\n".join([
        ".. This file is written by python -m ellna.datasheet; do not edit it by hand.",
        "",
        f"The tables below come from ``{command}`` on commit {commit}, which runs each bench at",
        "every corner with ``signoff sim``. Transistor figures simulate ellna_lna1 from its",
        "extraction and the other blocks from their schematics. Model figures come from the",
        "Verilog-A model fitted at each corner.",
        "",
        "Rows at every corner",
        "--------------------",
        "",
        "Where a row has mismatch samples, the worst of its 8 samples follows the nominal figure,",
        "or their range where the row is bounded on both sides.",
        "",
        row_table(runs),
        trim_steps(runs),
        "",
        "Supply current",
        "--------------",
        "",
        "Supply current from a transient at each code, and with PD high.",
        "",
        current_table(runs),
        "Trimmed once, used over the range",
        "---------------------------------",
        "",
        "S21 at 1.5 GHz of a part trimmed at 27 C and 1.8 V at each process corner (resistors",
        "and capacitors high at ss and low at ff), then read at -40, 27 and 85 C and at 1.62,",
        "1.80 and 1.98 V with the code left as picked.",
        "",
        part_table(part_root),
        "Settling and area",
        "-----------------",
        "",
        records.table(["Corner", "Bias settling (us)"],
                      [[corner, f"{settle[corner]:.1f}"] for corner in CORNERS if corner in settle]),
        f"The drawn core measures {width:.1f} by {height:.1f} um ({square} um2).",
        "",
    ])
    (out / "datasheet_figures.rst").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.datasheet", description="Write the datasheet's tables and plots.")
    parser.add_argument("runs", help="folder of the signoff sim runs (build/signoff)")
    parser.add_argument("--iip3", required=True, help="folder that make iip3 filled")
    parser.add_argument("--part", required=True, help="folder with one trimmed-part run a process corner")
    parser.add_argument("--area", required=True, help="report of the drawing script")
    parser.add_argument("--out", required=True, help="folder for the plots and the tables")
    parser.add_argument("--command", required=True, help="command that made the runs")
    parser.add_argument("--commit", required=True, help="commit that the runs were made on, as git describe gave it")
    args = parser.parse_args(argv)
    try:
        write(args.runs, args.iip3, args.part, args.area, args.out, args.command, args.commit)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: tables and plots written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
