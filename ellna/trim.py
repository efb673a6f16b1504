"""Production trim picker"""

import argparse
import math
import sys
from pathlib import Path

from ellna.reader import MeasurementError

CODES = range(16)
TARGET_DB = 13.0

# Readings are logged with a few decimals, so two readings the same printed
# distance from the target can differ by rounding. Treat them as a tie.
TIE_DB = 1e-9


def parse_log(path):
    """Readings {code: S21 at 1.5 GHz in dB} from a tester log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    readings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise MeasurementError(
                f"{where}: expected 'CODE S21_DB', found {len(fields)} field(s)")
        try:
            code = int(fields[0])
        except ValueError:
            raise MeasurementError(f"{where}: code {fields[0]!r} is not an integer") from None
        if code not in CODES:
            raise MeasurementError(f"{where}: code {code} is outside 0..15")
        try:
            reading = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{where}: reading {fields[1]!r} is not a number") from None
        if not math.isfinite(reading):
            raise MeasurementError(f"{where}: reading {fields[1]!r} is not finite")
        if code in readings:
            raise MeasurementError(f"{where}: code {code} is repeated")
        readings[code] = reading

    if not readings:
        raise MeasurementError(f"{path}: log has no readings")
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise MeasurementError(
            f"{path}: missing code(s) {', '.join(map(str, missing))}")
    return readings


def pick(readings, target=TARGET_DB):
    """Code whose reading is nearest the target, the lower code on a tie."""
    if not readings:
        raise MeasurementError("no readings to pick from")
    best = None
    for code in sorted(readings):
        distance = abs(readings[code] - target)
        if best is None or distance < best[1] - TIE_DB:
            best = (code, distance)
    return best[0]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.trim",
        description="Pick the trim code whose S21 at 1.5 GHz is nearest 13 dB.")
    parser.add_argument("log", help="tester log with one 'CODE S21_DB' line per code")
    args = parser.parse_args(argv)

    try:
        readings = parse_log(args.log)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    code = pick(readings)
    print(f"code = {code}")
    print(f"s21_1g5_db = {readings[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
