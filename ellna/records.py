"""Records of long runs for the documents"""

import argparse
import math
import re
import sys
from pathlib import Path

from ellna import compression, model, tester
from ellna.reader import MeasurementError

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PARAMETER_ORDER = ("cc", "cg", "rg", "rf", "cf", "av", "fav", "f0", "a0", "fhp", "na1", "na2", "da1", "da2",
                   "nb1", "nb2", "db1", "db2", "nc1", "nc2", "dc1", "dc2", "c3", "rinf", "rx", "cx", "co",
                   "rz", "lz", "cz", "vn2", "in2", "in2s")


def read_figures(folder):
    """Figures that a command bench printed into command.log, as floats."""
    path = Path(folder) / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}: figure {match[1]} is not a number ({match[2]!r})") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: figure {match[1]} is not finite")
        figures[match[1]] = value
    if not figures:
        raise MeasurementError(f"{path}: no figures, the bench did not finish")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{where}: no {', '.join(missing)}")


def read_card(folder):
    """Model parameters from the card that the model bench wrote."""
    path = Path(folder) / "ellna.card"
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if fields[:3] != [".model", "ellna_card", "ellna_model"]:
        raise MeasurementError(f"{path}: not a card of the Ellna model")
    values = {}
    for item in fields[3:]:
        name, _, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: parameter {name} is not a number") from None
    need(values, PARAMETER_ORDER, path)
    return values


def table(header, rows):
    """reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def model_record(folder, corner, command, commit):
    figures = read_figures(folder)
    need(figures, ("code", "s21_error_db", "iip3_dbm", "model_s21_1g5_db", "transistor_s21_1g5_db"), folder)
    card = read_card(folder)
    parameter_rows = [[name, f"{card[name]:.6g}"] for name in PARAMETER_ORDER]
    figure_rows = [[name, f"{value:.4f}" if name != "code" else f"{value:.0f}"] for name, value in figures.items()]
    return "\n".join([
        "Model fit at typical",
        "====================",
        "",
        f"This record was written by ``python -m ellna.records model`` from the run of ``{command}``",
        f"on {commit}, at {corner}. The block runs simulate ellna_lna1 from its extraction and the",
        "other blocks from their schematics. Figures named model come from the Verilog-A model,",
        "the others from the transistors.",
        "",
        "Figures",
        "-------",
        "",
        table(["Figure", "Value"], figure_rows),
        "Parameters",
        "----------",
        "",
        table(["Parameter", "Value (SI units)"], parameter_rows),
    ])


def iip3_record(model_root, transistor_root, model_command, transistor_commands, commit):
    model_rows = []
    for folder in sorted(Path(model_root).iterdir()):
        if not folder.is_dir():
            continue
        figures = read_figures(folder)
        need(figures, ("code", "iip3_dbm", "oip3_dbm", "transistor_iip3_dbm"), folder)
        model_rows.append([folder.name, f"{figures['code']:.0f}", f"{figures['iip3_dbm']:.2f}",
                           f"{figures['oip3_dbm']:.2f}", f"{figures['transistor_iip3_dbm']:.2f}"])
    if not model_rows:
        raise MeasurementError(f"{model_root}: no model runs")

    transistor_rows = []
    for folder in sorted(Path(transistor_root).iterdir()):
        if not folder.is_dir():
            continue
        figures = read_figures(folder)
        levels = sorted({int(match[1]) for name in figures for match in [re.match(r"iip3_m(\d+)_dbm$", name)] if match}, reverse=True)
        if not levels:
            raise MeasurementError(f"{folder}: no two-tone levels")
        worse_im3 = {}
        for level in levels:
            label = f"m{level}"
            need(figures, (f"gain_{label}_db", f"im3_lower_{label}_dbc", f"im3_upper_{label}_dbc",
                           f"iip3_{label}_dbm", f"oip3_{label}_dbm"), folder)
            worse_im3[level] = -level + figures[f"gain_{label}_db"] + max(
                figures[f"im3_lower_{label}_dbc"], figures[f"im3_upper_{label}_dbc"])
        for level in levels:
            label = f"m{level}"
            quieter = level + 5
            slope = f"{(worse_im3[level] - worse_im3[quieter]) / 5:.2f}" if quieter in worse_im3 else ""
            transistor_rows.append([folder.name, f"{figures['code']:.0f}", f"-{level}",
                                    f"{figures[f'gain_{label}_db']:.2f}", f"{figures[f'im3_lower_{label}_dbc']:.2f}",
                                    f"{figures[f'im3_upper_{label}_dbc']:.2f}", slope, f"{figures[f'iip3_{label}_dbm']:.2f}",
                                    f"{figures[f'oip3_{label}_dbm']:.2f}"])
    if not transistor_rows:
        raise MeasurementError(f"{transistor_root}: no transistor runs")

    return "\n".join([
        "Third-order intercept",
        "=====================",
        "",
        f"This record was written by ``python -m ellna.records iip3`` on {commit}. The model",
        f"figures come from the Verilog-A model, two tones at 1.500 and 1.510 GHz of {model.MODEL_DBM:g} dBm",
        "each, fitted at each corner to block runs on transistors at the code that the trim",
        "picked there (ellna_lna1 from its extraction, the other blocks from their schematics).",
        "The last column gives the transistors' own intercept from the block run that set the",
        f"model's cubic term, at 1.500 and 1.520 GHz and {model.BLOCK_DBM:g} dBm a tone.",
        "",
        f"Command: ``{model_command}``",
        "",
        table(["Corner", "Code", "IIP3, model (dBm)", "OIP3, model (dBm)", "IIP3, transistors (dBm)"], model_rows),
        "Transistors",
        "-----------",
        "",
        f"The longer target runs the transistor two-tone at 1.500 and 1.520 GHz at {len(tester.TWO_TONE_DBM)} powers,",
        f"with the transient held to {tester.TWO_TONE_OPTIONS}. The slope is the rise of the worse",
        "IM3 product per dB of input from the level 5 dB below, 3 for a pure cubic. The intercept",
        f"is read at {tester.TWO_TONE_READ_DBM:g} dBm a tone, where the slope is 3 within 0.2 on either side and",
        "the gain has not compressed, and the model's cubic is fitted there. At reltol 1e-5 the",
        "slope had read 2.76 to 2.89 at ss_1v62_m40, because each time point's Newton solution",
        "carried errors as large as the IM3 products; the runs that found this are in the",
        "Design failures record, section Intercept read at the transient's tolerance. These",
        "runs are outside CI.",
        "",
        "Commands: " + ", ".join(f"``{command}``" for command in transistor_commands),
        "",
        table(["Corner", "Code", "Power a tone (dBm)", "Gain (dB)", "Lower IM3 (dBc)", "Upper IM3 (dBc)",
               "IM3 slope", "IIP3 (dBm)", "OIP3 (dBm)"], transistor_rows),
    ])


def compression_record(root, command, commit):
    rows = []
    for folder in sorted(Path(root).iterdir()):
        if not folder.is_dir():
            continue
        figures = read_figures(folder)
        need(figures, ("code", "small_signal_gain_db", "p1db_in_dbm", "p1db_out_dbm", "s12_1g5_db", "s12_max_db"),
             folder)
        rows.append([folder.name, f"{figures['code']:.0f}", f"{figures['small_signal_gain_db']:.2f}",
                     f"{figures['p1db_in_dbm']:.1f}", f"{figures['p1db_out_dbm']:.1f}",
                     f"{figures['s12_1g5_db']:.1f}", f"{figures['s12_max_db']:.1f}"])
    if not rows:
        raise MeasurementError(f"{root}: no compression runs")
    powers = ", ".join(f"{power:g}" for power in compression.POWERS_DBM)
    return "\n".join([
        "Compression and reverse isolation",
        "=================================",
        "",
        f"This record was written by ``python -m ellna.records compression`` on {commit}, from",
        f"``{command}`` at each corner, with ellna_lna1 from its extraction and the other blocks",
        "from their schematics. After the production trim, one tone at 1.5 GHz is stepped from the",
        f"started bias through {powers} dBm until the gain has fallen 1 dB, and the gain",
        f"at each power is fitted over {compression.PERIODS} periods after a {compression.LEAD * 1e9:g} ns lead, with the harmonics",
        f"up to the {compression.HARMONICS}th. The input 1 dB compression point is where the gain has fallen 1 dB",
        "below its value at -40 dBm, interpolated between the two powers around it. The transient",
        "is too short for the bias loops, which settle in microseconds, to follow a strong tone, so",
        "the figure is that of the signal path at its quiescent bias. S12 comes from the band run",
        "at the same code, with the 150 fF pads at both ports.",
        "",
        table(["Corner", "Code", "Small-signal gain (dB)", "Input P1dB (dBm)", "Output P1dB (dBm)",
               "S12 at 1.5 GHz (dB)", "Largest S12, 0.4 to 2.5 GHz (dB)"], rows),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.records", description="Write a record of a long run as reStructuredText.")
    parser.add_argument("--commit", required=True, help="commit that the runs were made on, as git describe gave it")
    commands = parser.add_subparsers(dest="record", required=True)
    model = commands.add_parser("model", help="the model fit at one corner")
    model.add_argument("folder", help="run folder of the model bench")
    model.add_argument("--corner", required=True)
    model.add_argument("--command", required=True, help="command that made the run")
    iip3 = commands.add_parser("iip3", help="model and transistor intercepts")
    iip3.add_argument("model_root", help="folder with one model run folder a corner")
    iip3.add_argument("transistor_root", help="folder with one two-tone run folder a corner")
    iip3.add_argument("--model-command", required=True)
    iip3.add_argument("--transistor-command", action="append", required=True)
    compressed = commands.add_parser("compression", help="compression points and S12 at each corner")
    compressed.add_argument("root", help="folder with one compression run folder a corner")
    compressed.add_argument("--command", required=True, help="command that made each run")
    args = parser.parse_args(argv)
    try:
        if args.record == "model":
            text = model_record(Path(args.folder), args.corner, args.command, f"commit {args.commit}")
        elif args.record == "compression":
            text = compression_record(Path(args.root), args.command, f"commit {args.commit}")
        else:
            text = iip3_record(Path(args.model_root), Path(args.transistor_root), args.model_command,
                               args.transistor_command, f"commit {args.commit}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
