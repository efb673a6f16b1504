"""Production trim picker"""

import argparse
import math
import re
import sys
from pathlib import Path

from ellna.reader import MeasurementError

CODES = range(16)
TARGET_DB = 13.0

# Readings are logged with a few decimals, so two readings the same printed
# distance from the target can differ by rounding. Treat them as a tie.
TIE_DB = 1e-9

HEADER = "# code s21_1g5_db"
DECIMALS = 4
CODE = re.compile(r"[0-9]+")
READING = re.compile(r"-?[0-9]+\.[0-9]+")
CLOSING = re.compile(r"# end ([0-9]+) readings")
OPENS_CLOSING = re.compile(r"#\s*end\b")


def write_log(path, readings):
    """Write readings {code: dB} as a tester log, ending in its count."""
    lines = [HEADER]
    for code in sorted(readings):
        value = float(readings[code])
        if code not in CODES:
            raise MeasurementError(f"code {code} is outside 0..15")
        if not math.isfinite(value):
            raise MeasurementError(f"reading at code {code} is not finite ({value})")
        lines.append(f"{code} {value:.{DECIMALS}f}")
    lines.append(f"# end {len(readings)} readings")
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")
    return Path(path)


def parse_log(path):
    """Readings {code: S21 at 1.5 GHz in dB} from a tester log.

    The log is plain ASCII. A reading line is a code of 0 to 15 in decimal
    digits, one space and a reading such as -1.25 or 13.3100, and the log
    ends with '# end N readings'. Other lines are comments starting with '#'
    or empty.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    # refuse anything but ASCII
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise MeasurementError(
            f"{path}:{line}: byte 0x{data[error.start]:02x} is not ASCII, "
            "a tester log holds plain ASCII only") from None

    readings, where_read, closing = {}, {}, None
    for number, line in enumerate(text.split("\n"), start=1):
        where = f"{path}:{number}"
        if closing is not None and line:
            raise MeasurementError(f"{where}: text after the closing line")
        if not line:
            continue
        if line.startswith("#"):
            if OPENS_CLOSING.match(line):
                match = CLOSING.fullmatch(line)
                if not match:
                    raise MeasurementError(
                        f"{where}: closing line {line!r} is not '# end N readings'")
                closing = (number, int(match.group(1)))
            continue

        # one reading line
        fields = line.split(" ")
        if len(fields) != 2:
            raise MeasurementError(
                f"{where}: expected 'CODE S21_DB' with one space between, found "
                f"{len(fields)} field(s) in {line!r}")
        code_text, reading_text = fields
        if not CODE.fullmatch(code_text):
            raise MeasurementError(f"{where}: code {code_text!r} is not plain decimal digits")
        code = int(code_text)
        if code not in CODES:
            raise MeasurementError(f"{where}: code {code} is outside 0..15")
        if not READING.fullmatch(reading_text):
            raise MeasurementError(
                f"{where}: reading {reading_text!r} is not a number written as "
                "digits, a point and digits")
        if code in readings:
            raise MeasurementError(
                f"{where}: code {code} is repeated (first at line {where_read[code]})")
        readings[code] = float(reading_text)
        where_read[code] = number

    # check the count and the codes
    if not readings:
        raise MeasurementError(f"{path}: log has no readings")
    if closing is None:
        raise MeasurementError(
            f"{path}: no closing line '# end N readings', the log is cut short")
    if closing[1] != len(readings):
        raise MeasurementError(
            f"{path}:{closing[0]}: closing line counts {closing[1]} readings, "
            f"the log holds {len(readings)}")
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise MeasurementError(
            f"{path}: missing code(s) {', '.join(map(str, missing))}")
    check_monotonic(readings, path)
    return readings


def check_monotonic(readings, name="sweep"):
    """Refuse a sweep that does not strictly rise or strictly fall with code."""
    codes = sorted(readings)
    steps = [readings[high] - readings[low] for low, high in zip(codes, codes[1:])]
    if all(step > 0 for step in steps) or all(step < 0 for step in steps):
        return
    flat = [codes[index] for index, step in enumerate(steps) if step == 0]
    if flat:
        code = flat[0]
        raise MeasurementError(
            f"{name}: sweep is not monotonic in code, codes {code} and {code + 1} "
            f"both read {readings[code]:.{DECIMALS}f} dB")
    turn = next(index for index, step in enumerate(steps[1:], start=1)
                if (step > 0) != (steps[0] > 0))
    raise MeasurementError(
        f"{name}: sweep is not monotonic in code, it turns at code {codes[turn]} "
        f"({readings[codes[turn - 1]]:.{DECIMALS}f}, {readings[codes[turn]]:.{DECIMALS}f}, "
        f"{readings[codes[turn + 1]]:.{DECIMALS}f} dB)")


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
