"""Production trim picker"""

import argparse
import math
import re
import sys
from pathlib import Path

from ellna.reader import MeasurementError

CODES = range(16)
TARGET_DB = 13.0
# the window of the specification's row for S21 at 1.5 GHz after trim
WINDOW_DB = 0.75

# Readings are logged with a few decimals, so two readings the same printed
# distance from the target can differ by rounding. Treat them as a tie.
TIE_DB = 1e-9

READING = "s21_1g5_db"
DECIMALS = 4

# No S21 of this amplifier lies outside this range, so a log that holds such a reading is garbled.
PHYSICAL_DB = (-60.0, 40.0)
# A sweep that moves less than 1 dB over all 16 codes comes from a trim that does not act,
# such as a stuck switch.
STUCK_SPAN_DB = 1.0

CODE = re.compile(r"[0-9]+")
NUMBER = re.compile(r"-?[0-9]+\.[0-9]+")
HEADER = re.compile(r"#\s*code\s+([^\s,]+)\s*(?:,.*)?")
# quantity, frequency (1g5 is 1.5 GHz) and unit, as in s21_1g5_db
READING_NAME = re.compile(r"([a-z][a-z0-9]*)_([0-9]+)g([0-9]*)_([a-z]+)")
CLOSING = re.compile(r"# end ([0-9]+) readings")
OPENS_CLOSING = re.compile(r"#\s*end\b")


def write_log(path, readings, reading=READING):
    """Write readings {code: dB} as a tester log, ending in its count."""
    lines = [f"# code {reading}"]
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


def describe(reading):
    """Quantity, frequency in GHz and unit of a reading name such as s21_1g5_db."""
    match = READING_NAME.fullmatch(reading)
    if not match:
        return None
    quantity, whole, fraction, unit = match.groups()
    return quantity, float(f"{whole}.{fraction or 0}"), unit


def check_header(line, where, reading):
    """Refuse a header that names another quantity, frequency or unit than the reading expected."""
    match = HEADER.fullmatch(line)
    if not match:
        raise MeasurementError(f"{where}: first line {line!r} is not the header '# code {reading}'")
    found = describe(match.group(1))
    if found is None:
        raise MeasurementError(f"{where}: header names {match.group(1)!r}, not a reading such as {reading}")
    quantity, ghz, unit = found
    wanted_quantity, wanted_ghz, wanted_unit = describe(reading)
    if quantity != wanted_quantity:
        raise MeasurementError(f"{where}: header names {quantity}, the tester reads {wanted_quantity}")
    if ghz != wanted_ghz:
        raise MeasurementError(f"{where}: header names {ghz:g} GHz, the tester reads at {wanted_ghz:g} GHz")
    if unit != wanted_unit:
        raise MeasurementError(f"{where}: header names unit {unit}, the tester reads {wanted_unit}")


def parse_log(path, reading=READING):
    """Readings {code: dB} from a tester log.

    The log is plain ASCII. Its first line is the header '# code NAME', where
    NAME gives the quantity, frequency and unit (s21_1g5_db). A reading line
    is a code of 0 to 15 in decimal digits, one space and a reading such as
    -1.25 or 13.3100, and the log ends with '# end N readings'. Other lines
    are comments starting with '#' or empty. Lines end in LF or CR LF.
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

    lines = [line[:-1] if line.endswith("\r") else line for line in text.split("\n")]
    if not any(lines):
        raise MeasurementError(f"{path}: log has no readings")
    check_header(lines[0], f"{path}:1", reading)

    readings, where_read, closing = {}, {}, None
    for number, line in enumerate(lines[1:], start=2):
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
        if not NUMBER.fullmatch(reading_text):
            raise MeasurementError(
                f"{where}: reading {reading_text!r} is not a number written as "
                "digits, a point and digits")
        value = float(reading_text)
        low, high = PHYSICAL_DB
        if not low <= value <= high:
            raise MeasurementError(
                f"{where}: reading {reading_text} dB is outside {low:g} to {high:g} dB, "
                "no reading of this amplifier")
        if code in readings:
            raise MeasurementError(
                f"{where}: code {code} is repeated (first at line {where_read[code]})")
        readings[code] = value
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
    check_span(readings, path)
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


def check_span(readings, name="sweep"):
    """Refuse a sweep whose span over the codes is far below the design's, a trim that does not act."""
    span = max(readings.values()) - min(readings.values())
    if span < STUCK_SPAN_DB:
        raise MeasurementError(
            f"{name}: sweep spans {span:.4f} dB over codes {min(readings)} to {max(readings)}, "
            f"less than {STUCK_SPAN_DB:g} dB, so the trim does not act")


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


def trim_code(readings, target=TARGET_DB, window=WINDOW_DB):
    """Picked code of a part, which is binned out when even that code reads outside the window."""
    code = pick(readings, target)
    if abs(readings[code] - target) > window:
        raise MeasurementError(
            f"part binned out: no code reads {target - window:.2f} to {target + window:.2f} dB, "
            f"the nearest is code {code} at {readings[code]:.{DECIMALS}f} dB")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.trim",
        description="Pick the trim code whose S21 at 1.5 GHz is nearest 13 dB, "
                    "and bin out a part whose nearest reading lies outside 12.25 to 13.75 dB.")
    parser.add_argument("log", help="tester log with one 'CODE S21_DB' line per code")
    args = parser.parse_args(argv)

    try:
        readings = parse_log(args.log)
        code = trim_code(readings)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"{READING} = {readings[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
