"""Touchstone files of the amplifier"""

import argparse
import re
import sys
from pathlib import Path

from ellna import sparams
from ellna.reader import MeasurementError

CODE_LINE = re.compile(r"^code = (\d+)$", re.M)


def picked_code(text):
    """The code that a trim bench printed as its figure 'code = N'."""
    found = CODE_LINE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"expected one 'code = N' line in the bench's log, found {len(found)}")
    return int(found[0])


def netlist_sources(folder):
    """'ellna_lna1 extracted, ellna_lna2 schematic, ...' from a run's netlist folder."""
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise MeasurementError(f"no netlists in {folder}")
    kinds = []
    for path in paths:
        cell, _, rest = path.name.partition(".")
        kinds.append(f"{cell} {'schematic' if rest == 'schematic.spice' else 'extracted'}")
    return ", ".join(kinds)


def write(run_folder, netlists, target, corner):
    """Write the band of a trim run at its picked code as a two-port Touchstone file; returns the code."""
    folder = Path(run_folder)
    try:
        log_text = (folder / "command.log").read_text()
    except OSError as error:
        raise MeasurementError(f"{folder / 'command.log'}: cannot read ({error.strerror})") from None
    code = picked_code(log_text)
    network = sparams.network(*sparams.read_sparams(folder / "band.dat"))
    network.name = f"ellna_{corner}"
    network.comments = "\n".join([
        f"Ellna at {corner}, trim code {code}",
        "port 1 RFIN, port 2 RFOUT, 50 ohm, pads of 150 fF at each port included",
        f"netlists: {netlist_sources(netlists)}",
    ])
    target = Path(target)
    if target.suffix != ".s2p":
        raise MeasurementError(f"{target}: a two-port file must end in .s2p")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(network.write_touchstone(return_string=True, skrf_comment=False))
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.touchstone",
                                     description="Write the band of a trim run at its picked code as a Touchstone file.")
    parser.add_argument("run", help="run folder of the trim bench at one corner, with band.dat and command.log")
    parser.add_argument("target", help="Touchstone file to write, ending in .s2p")
    parser.add_argument("--corner", required=True, help="corner name for the file's comment")
    parser.add_argument("--netlists", required=True, help="folder of the netlists that the run simulated")
    args = parser.parse_args(argv)

    try:
        code = write(args.run, args.netlists, args.target, args.corner)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"touchstone: {args.corner}: code {code} written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
