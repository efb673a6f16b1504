"""Ellna production tester"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ellna import iip3, loopgain, noise, sparams, stability, trim
from ellna.reader import MeasurementError, read_operating_point, read_wrdata
from ellna.sinefit import tone_gain

ROOT = Path(__file__).resolve().parents[1]
CODES = range(16)
MID_CODE = 8

# A bias that started draws several mA, a dead one only leakage.
ALIVE_AMPS = 2e-3

TONE_HZ = 1.5e9
SUPPLIES = (1.62, 1.80, 1.98)
# A part is trimmed once, on the tester at 27 C and 1.8 V.
TEST_TEMP = 27
TEST_VDD = 1.80
# The bias is a self-biased loop with a starter. Newton's method from zero can land on a second,
# unstarted solution (seen at ff, -40 C and 1.62 V with 8 uA in the 1x branch). Each supply and
# temperature is therefore started once by a 20 us transient from power-up, as the chip starts,
# and every operating point there is solved by Newton's method from the started node voltages.
STARTED_OP = "optran 0 0 0 100n 20u 0"
# The mirror and cascode gates of the bias. A solution whose gates lie more than 3% from the
# started ones has left the started state, whatever the code.
BIAS_NODES = ("xdut.xcore.xbias.vp", "xdut.xcore.xbias.vnc")
BIAS_TOLERANCE = 0.03
# a node that moves further than this between two codes is switched by the code
SWUNG_VOLTS = 0.1
# Newton's method stops once a step is under reltol of the node voltage, so from a start 1 mV
# off a 1.1 V node the default 1e-3 accepts it: S21 then depended on the start by up to 0.1 dB
# (Design failures, section Operating points held to the default tolerance). 1e-6 holds every
# node to about 1 uV, the default vntol.
OP_RELTOL = 1e-6
# the fixture's source of each trim pin, by bit, each at VDD times its bit of the code
TRIM_SOURCES = ((3, "vtrim3"), (2, "vtrim2"), (1, "vtrim1"), (0, "vtrim0"))
TONE_DBM = -35.0
TONE_START = 10e-6
TONE_PERIODS = 90

TWO_TONE_HZ = (1.500e9, 1.520e9)
# The intercept is read at -40 dBm a tone, where the worse IM3 product rises 3.00 dB per dB
# from -45 dBm and 3.02 to -35 dBm at ss_1v62_m40, and the gain has not yet compressed
# (Design failures, section Intercept read at the transient's tolerance).
TWO_TONE_DBM = (-45.0, -40.0, -35.0, -30.0, -25.0)
TWO_TONE_READ_DBM = -40.0
# At reltol 1e-5 each Newton solution of the transient carried errors of a few uV, as large
# as an IM3 product 60 dB under a -27 dBm tone: the two products then differed by 3.8 dB and
# rose 2.76 to 2.89 dB per dB. These tolerances hold them to 0.01 dB of a run at half the step.
TWO_TONE_OPTIONS = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
PART_TEMPS = (-40, 27, 85)
TWO_TONE_STEP = 5e-12
# The record is read over its last two windows of 50 ns, after a lead in which the tones'
# switch-on dies away. Over a 25 ns lead the two windows differed by at most 0.043 dB and the
# last read within 0.004 dB of a window 25 ns later, at all five corners at -40 dBm (Design
# failures, section Intercept read at the transient's tolerance).
TWO_TONE_LEAD = 25e-9

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small", re.M)


class TesterError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TesterError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def write_deck(run, name, title, body, state=None):
    path = Path(run["dir"]) / f"{name}.sp"
    nodesets = [f'.include "{state.nodesets}"'] if state else []
    path.write_text("\n".join([
        title,
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        *nodesets,
        body.replace(".control\n", ".control\nset wr_singlescale\nset wr_vecnames\n", 1),
        ".end",
        "",
    ]))
    return path


def simulate(run, name, title, body, state=None):
    return run_deck(run, write_deck(run, name, title, body, state), name)


def run_deck(run, deck, name):
    """Run a deck in the run folder, keep its log as NAME.log, and fail on any ngspice error."""
    log(f"tester: {run['corner']}: ngspice {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run["dir"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(run["dir"]) / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERROR_LINE.search(output):
        raise TesterError(f"ngspice failed on {deck.name}, see {name}.log")
    return output


def emf_for(pin_dbm):
    """Source EMF amplitude for pin_dbm available from 50 ohm."""
    return (8 * 50 * 10 ** ((pin_dbm - 30) / 10)) ** 0.5


def source_dtemp(run):
    # The source is held at 290 K through dtemp, since temp= is offset by tnom in .noise.
    return 16.85 - float(run["temp"])


def supply_currents(output, expected):
    currents = [float(value) for value in re.findall(r"^supply (\S+)$", output, re.M)]
    if len(currents) != expected:
        raise TesterError(f"expected {expected} supply readings, found {len(currents)}")
    return currents


def check_alive(currents, what):
    dead = [amps for amps in currents if abs(amps) < ALIVE_AMPS]
    if dead:
        raise TesterError(f"{what}: the bias never started (supply {dead[0] * 1e3:.3f} mA)")


PORTS = """Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50"""


@dataclass(frozen=True)
class Started:
    """A bias started at one supply and temperature: its nodesets and its settled gates."""

    vdd: float
    temp: float
    nodesets: Path
    gates: dict


def condition_label(vdd, temp):
    """Name of a supply and temperature in file names, m40c_1v62 for -40 C and 1.62 V."""
    degrees = f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"
    return f"{degrees}c_{vdd:.2f}".replace(".", "v")


def corner_condition(run):
    return float(run["vdd"]), float(run["temp"])


def settle(run, conditions, name="settle"):
    """Start the bias once at each (vdd, temp), as the chip powers up, and keep its node voltages.

    Every node of the amplifier becomes a nodeset at mid code, from which the later decks solve
    their operating points at that condition. Returns {condition: Started}.
    """
    conditions = list(dict.fromkeys(conditions))
    # The first condition is started at the complement of mid code too, so that every trim bit
    # is seen in both states.
    runs = [(condition, MID_CODE) for condition in conditions] + [(conditions[0], len(CODES) - 1 - MID_CODE)]
    control = []
    for (vdd, temp), code in runs:
        control += [f"alterparam vdd={vdd:.2f}", f"alterparam code={code}", "reset", f"option temp={temp:g}",
                    STARTED_OP, "op", "let supply = -i(Vsup)", 'echo "supply $&supply"',
                    f"write {name}_{condition_label(vdd, temp)}_code{code}.raw"]
    body = PORTS + "\n.control\nset filetype=ascii\n" + "\n".join(control) + "\n.endc"
    output = simulate(run, name, "Ellna bias started at each supply and temperature", body)
    check_alive(supply_currents(output, len(runs)), "start-up")

    folder = Path(run["dir"])
    points = {(condition, code): read_operating_point(folder / f"{name}_{condition_label(*condition)}_code{code}.raw")
              for condition, code in runs}
    for (condition, code), voltages in points.items():
        missing = [node for node in BIAS_NODES if node not in voltages]
        if missing:
            raise TesterError(f"start-up at {condition_label(*condition)}, code {code}: "
                              f"no node {', '.join(missing)} in the operating point")

    # Nodes that the code swings (the trim switches and their inverters) get no nodeset, since
    # a nodeset on the wrong rail stalls Newton's method (seen at ss, -40 C and 1.62 V).
    mid, other = points[runs[0]], points[runs[-1]]
    nodes = sorted(node for node in mid if node.startswith("xdut.") and "#" not in node
                   and node in other and abs(mid[node] - other[node]) <= SWUNG_VOLTS)
    started = {}
    for condition in conditions:
        voltages = points[(condition, MID_CODE)]
        nodesets = folder / f"nodesets_{condition_label(*condition)}.spice"
        nodesets.write_text("".join(f".nodeset v({node})={voltages[node]:.9g}\n" for node in nodes))
        started[condition] = Started(*condition, nodesets, {node: voltages[node] for node in BIAS_NODES})
    return started


def start(run):
    """The bias started at the corner's own supply and temperature."""
    return settle(run, [corner_condition(run)])[corner_condition(run)]


def solve(state, code, step=False):
    """Control lines that solve the operating point at a code from the deck's nodesets.

    The first point of a deck sets the supply, code and temperature and resets the circuit; a
    step moves only the trim pins' sources of the fixture to the next code, which keeps the
    circuit and saves the reset. The lines echo 'supply AMPS' and 'bias VOLTS...' for check_started.
    """
    if step:
        setup = [f"alter {source} dc={state.vdd * (code >> bit & 1):.4g}" for bit, source in TRIM_SOURCES]
    else:
        setup = [f"alterparam vdd={state.vdd:.2f}", f"alterparam code={code}", "reset",
                 f"option temp={state.temp:g}", f"option reltol={OP_RELTOL:g}"]
    gates = " ".join(f"$&v({node})" for node in BIAS_NODES)
    return "\n".join([*setup, "op", "let supply = -i(Vsup)", 'echo "supply $&supply"', f'echo "bias {gates}"'])


def check_started(output, state, expected, what):
    """Refuse a solution whose bias gates left the started state."""
    check_alive(supply_currents(output, expected), what)
    found = re.findall(r"^bias (.*)$", output, re.M)
    if len(found) != expected:
        raise TesterError(f"{what}: expected {expected} bias readings, found {len(found)}")
    for line in found:
        fields = line.split()
        if len(fields) != len(BIAS_NODES):
            raise TesterError(f"{what}: bias reading {line!r} is not {len(BIAS_NODES)} voltages")
        for node, text in zip(BIAS_NODES, fields):
            volts, started = float(text), state.gates[node]
            if not abs(volts - started) <= BIAS_TOLERANCE * abs(started):
                raise TesterError(
                    f"{what}: V({node}) is {volts:.4f} V against {started:.4f} V when started, "
                    "so the bias has left its started state")


def s21_points(state, points, tag):
    """Control lines that echo 'TAG LABEL S21_DB' at 1.5 GHz for each (label, code) at the state's condition."""
    lines = []
    for index, (label, code) in enumerate(points):
        lines += [solve(state, code, step=index > 0), f"sp lin 1 {TONE_HZ:g} {TONE_HZ:g}", "let reading = db(s_2_1)",
                  f'echo "{tag} {label} $&reading"']
    return "\n".join(lines)


def read_s21(run, state, points, tag, name, title):
    """S21 at 1.5 GHz in dB at each (label, code), {label: dB}, all from the started state."""
    body = PORTS + f"\n.control\n{s21_points(state, points, tag)}\n.endc"
    output = simulate(run, name, title, body, state)
    check_started(output, state, len(points), title)
    found = re.findall(rf"^{tag} (\S+) (\S+)$", output, re.M)
    readings = {label: float(value) for label, value in found}
    wanted = [str(label) for label, _ in points]
    if len(found) != len(points) or sorted(readings) != sorted(wanted):
        raise TesterError(f"{title}: expected {len(points)} readings, found {len(found)}")
    return readings, output


def sweep_codes(run, state, name="sweep", tester_log="tester.log"):
    """Read S21 at 1.5 GHz at every code in one session, as the tester does."""
    _, output = read_s21(run, state, [(code, code) for code in CODES], "reading", name, "code sweep")
    return log_readings(output, Path(run["dir"]) / tester_log)


def log_readings(output, path):
    """Write the sweep's readings as a tester log and read them back."""
    found = re.findall(r"^reading (\d+) (\S+)$", output, re.M)
    try:
        readings = {int(code): float(value) for code, value in found}
    except ValueError as error:
        raise TesterError(f"unreadable reading in the sweep output ({error})") from None
    if len(found) != len(CODES) or len(readings) != len(CODES):
        raise TesterError(f"expected {len(CODES)} readings, found {len(found)}")
    trim.write_log(path, readings)
    return trim.parse_log(path)


def pick_code(run, state, **sweep):
    """Sweep the codes and pick one; a part that no code trims is binned out with a MeasurementError."""
    readings = sweep_codes(run, state, **sweep)
    code = trim.trim_code(readings)
    log(f"tester: {run['corner']}: picked code {code} at {readings[code]:.3f} dB")
    return code, readings


def band(run, code, state, name="band"):
    body = PORTS + f"""
.control
{solve(state, code)}
sp lin 99 0.1e9 5e9
wrdata {name}.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc"""
    output = simulate(run, name, "Ellna band at the picked code", body, state)
    check_started(output, state, 1, "band")
    return sparams.band_figures(*sparams.read_sparams(Path(run["dir"]) / f"{name}.dat"))


def reading_at(run, started, known, condition, code, tag, title):
    """S21 at 1.5 GHz at a code and condition: a reading already taken there, or a deck of its own.

    known maps (condition, code) to the readings taken so far, and gains the new one. Every reading
    is solved from the same started state at the same tolerance, so a second deck would repeat it.
    """
    key = (condition, code)
    if key not in known:
        found, _ = read_s21(run, started[condition], [("code", code)], tag, f"{tag}_{condition_label(*condition)}",
                            title)
        known[key] = found["code"]
    return known[key]


def sweep_known(condition, readings):
    """A sweep's readings as (condition, code) keys for reading_at."""
    return {(condition, code): value for code, value in readings.items()}


def supply_drift(run, code, reference, started, known=None):
    """Largest move of S21 at 1.5 GHz over the supply range at a fixed code."""
    temp = float(run["temp"])
    known = {} if known is None else known
    readings = {volts: reading_at(run, started, known, (volts, temp), code, "drift", "supply drift")
                for volts in SUPPLIES}
    figures = {f"s21_1g5_{volts:.2f}_db".replace(".", "v"): value for volts, value in readings.items()}
    figures["supply_drift_db"] = max(abs(value - reference) for value in readings.values())
    return figures


def noise_figure(run, code, state):
    source_offset = source_dtemp(run)
    body = f"""Vsup vsup 0 {{vdd}}
Vpd pdsrc 0 0
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 dtemp={source_offset:g}
Rload rfout 0 50 noisy=0
.control
{solve(state, code)}
noise v(rfout) Vsource lin 43 0.4e9 2.5e9 1
setplot noise1
wrdata noise.dat all
.endc"""
    output = simulate(run, "noise", "Ellna noise at the picked code", body, state)
    check_started(output, state, 1, "noise")
    data = read_wrdata(Path(run["dir"]) / "noise.dat")
    figures = noise.band_figures(data.scale, data.vector("inoise_spectrum"))
    groups = noise.stage1_groups(run["netlist"])
    parts = noise.shares(data.scale, data.vector("onoise_spectrum"), noise.device_densities(data), noise.F_MID, groups)
    figures |= {f"noise_share_{name}_pct": value for name, value in parts.items()}
    figures["noise_share_source_pct"] = 100 - sum(parts.values())
    return figures


def power_up_tone(run, code):
    emf = emf_for(TONE_DBM)
    stop = TONE_START + TONE_PERIODS / TONE_HZ
    body = f"""Vsup vsup 0 pwl(0 0 1u {{vdd}})
Vpd pdsrc 0 0
Vsource source 0 dc 0 sin(0 {emf:.6g} {TONE_HZ:g} {TONE_START:g})
Rsource source rfin 50
Rload rfout 0 50
.param code={code}
* Let the step follow the truncation error, so the settling before the tone runs fast.
.option trtol=1 reltol=1e-4
.control
save v(source) v(rfout) i(Vsup)
tran 1n {stop:.6g}
let last = length(time) - 1
let current = -i(Vsup)
let supply = current[last]
echo "supply $&supply"
wrdata tone.dat v(source) v(rfout)
.endc"""
    output = simulate(run, "tone", "Ellna power-up with a 1.5 GHz tone", body)
    check_alive(supply_currents(output, 1), "power-up")
    data = read_wrdata(Path(run["dir"]) / "tone.dat")
    gain, source_fit, output_fit = tone_gain(data.scale, data.vector("v(source)"), data.vector("v(rfout)"), TONE_HZ)
    if gain is None:
        log(f"tester: fit residual {100 * output_fit.residual:.2f}% at the output, so no gain is given")
    return gain


def two_tone(run, code, pin_dbm, options=TWO_TONE_OPTIONS, tag="", step=TWO_TONE_STEP):
    """Two tones at pin_dbm each through the amplifier at a code, held to the transient options given."""
    # Each tone is a source of its own in series, so both see the one 50 ohm.
    emf = emf_for(pin_dbm)
    f1, f2 = TWO_TONE_HZ
    window = 1 / abs(f2 - f1)
    stop = TWO_TONE_LEAD + 2 * window
    name = f"twotone{tag}_m{abs(pin_dbm):.0f}"
    body = f"""Vsup vsup 0 {{vdd}}
Vpd pdsrc 0 0
Vtone1 source tone2 dc 0 sin(0 {emf:.6g} {f1:g} 0)
Vtone2 tone2 0 dc 0 sin(0 {emf:.6g} {f2:g} 0)
Rsource source rfin 50
Rload rfout 0 50
.param code={code}
* Hold the solution to a tighter tolerance than the default, because the IM3
* products sit 40 to 70 dB under the tones.
.option {options}
.control
save v(source) v(rfout) i(Vsup)
{STARTED_OP}
op
let supply = -i(Vsup)
echo "supply $&supply"
tran {step:g} {stop:.6g} 0 {step:g}
let last = length(time) - 1
let current = -i(Vsup)
let supply = current[last]
echo "supply $&supply"
wrdata {name}.dat v(source) v(rfout)
.endc"""
    output = simulate(run, name, f"Ellna two-tone at {pin_dbm:g} dBm a tone", body)
    check_alive(supply_currents(output, 2), "two-tone")
    data = read_wrdata(Path(run["dir"]) / f"{name}.dat")
    result = iip3.two_tone(data.scale, data.vector("v(source)"), data.vector("v(rfout)"), f1, f2)
    log(f"tester: {run['corner']}: {pin_dbm:g} dBm a tone, IIP3 {result.iip3_dbm:.2f} dBm ({result.worse} product)")
    return result


def level_figures(result, pin_dbm):
    """Two-tone figures named after the power a tone, iip3_m35_dbm at -35 dBm."""
    label = f"m{abs(pin_dbm):.0f}" if pin_dbm < 0 else f"p{pin_dbm:.0f}"
    figures = {}
    for name, value in iip3.figures(result).items():
        base, unit = name.rsplit("_", 1)
        figures[f"{base}_{label}_{unit}"] = value
    return figures


def run_two_tone(run):
    code, _ = pick_code(run, start(run))
    figures = {"code": code}
    for pin_dbm in TWO_TONE_DBM:
        result = two_tone(run, code, pin_dbm)
        figures |= level_figures(result, pin_dbm)
        if pin_dbm == TWO_TONE_READ_DBM:
            figures["iip3_dbm"] = result.iip3_dbm
            figures["oip3_dbm"] = result.oip3_dbm
    return figures


def run_trimmed_part(run):
    """S21 at 1.5 GHz of a part trimmed at the corner, then read over temperature and supply."""
    conditions = [corner_condition(run)] + [(volts, degrees) for degrees in PART_TEMPS for volts in SUPPLIES]
    started = settle(run, conditions)
    code, readings = pick_code(run, started[corner_condition(run)])
    figures = {"code": code, "s21_1g5_db": readings[code]}
    values = []
    for degrees in PART_TEMPS:
        for volts in SUPPLIES:
            label = condition_label(volts, degrees)
            found, _ = read_s21(run, started[(volts, degrees)], [(label, code)], "part", f"part_{label}",
                                "trimmed part")
            figures[f"s21_{label}_db"] = found[label]
            values.append(found[label])
    figures["spread_db"] = max(values) - min(values)
    return figures


def move_conditions(run):
    """Conditions of the two moves: 27 C at the corner's supply, and the corner's temperature at 1.8 V."""
    vdd, temp = corner_condition(run)
    return (vdd, float(TEST_TEMP)), (TEST_VDD, temp)


def condition_moves(run, code, started, known=None):
    """S21 at 1.5 GHz at a fixed code at 27 C and the corner's supply, then at the corner's temperature and 1.8 V."""
    known = {} if known is None else known
    return tuple(reading_at(run, started, known, condition, code, tag, f"{tag.replace('_', ' ')} at the test code")
                 for tag, condition in zip(("supply_move", "temp_move"), move_conditions(run)))


def tester_trim_figures(code, readings, band_at_corner, supply_reading, temp_reading):
    """Figures of a part trimmed on the tester and read at the corner.

    readings is the tester sweep at 27 C and 1.8 V. Half a step is half the larger of the two steps
    beside the code, and each move is taken from the tester's own reading at that code.
    """
    steps = [abs(readings[code + side] - readings[code]) for side in (-1, 1) if code + side in readings]
    if not steps:
        raise TesterError(f"no code beside {code} in the tester sweep")
    return {
        "test_code": code,
        "s21_1g5_test_trim_db": band_at_corner["s21_1g5_db"],
        "s21_min_test_trim_db": band_at_corner["s21_min_db"],
        "test_half_step_db": max(steps) / 2,
        "test_supply_move_db": abs(supply_reading - readings[code]),
        "test_temp_move_db": abs(temp_reading - readings[code]),
    }


def trim_on_tester(run, started, known=None, corner=None):
    """Pick the code at 27 C and 1.8 V on the same sample, then read the band at the corner at that code.

    known holds the readings taken so far by (condition, code): where it holds a whole sweep at the
    tester's condition, that sweep is the tester's log. corner is (code, band figures) at the corner,
    kept as the band at the test code when the two codes agree.
    """
    known = {} if known is None else known
    test = (TEST_VDD, float(TEST_TEMP))
    swept = {code: known[(test, code)] for code in CODES if (test, code) in known}
    if len(swept) == len(CODES):
        readings = trim.parse_log(trim.write_log(Path(run["dir"]) / "test_tester.log", swept))
        code = trim.trim_code(readings)
        log(f"tester: {run['corner']}: the corner is the tester's condition, code {code} picked from its sweep")
    else:
        code, readings = pick_code(run, started[test], name="test_sweep", tester_log="test_tester.log")
        known |= sweep_known(test, readings)
    if corner is not None and corner[0] == code:
        at_corner = corner[1]
    else:
        at_corner = band(run, code, started[corner_condition(run)], name="test_band")
    supply_reading, temp_reading = condition_moves(run, code, started, known)
    log(f"tester: {run['corner']}: test code {code} reads {supply_reading:.3f} dB at 27 C and the corner's supply, "
        f"{temp_reading:.3f} dB at the corner's temperature and 1.8 V")
    return tester_trim_figures(code, readings, at_corner, supply_reading, temp_reading)


def run_trim(run):
    vdd, temp = corner_condition(run)
    conditions = [(vdd, temp), *[(volts, temp) for volts in SUPPLIES], (TEST_VDD, float(TEST_TEMP)),
                  *move_conditions(run)]
    started = settle(run, conditions)
    state = started[(vdd, temp)]
    code, readings = pick_code(run, state)
    figures = {"code": code, "s21_1g5_mid_db": readings[MID_CODE]}
    at_corner = band(run, code, state)
    figures |= at_corner
    known = sweep_known((vdd, temp), readings)
    figures |= supply_drift(run, code, readings[code], started, known)
    figures |= noise_figure(run, code, state)
    figures |= trim_on_tester(run, started, known, (code, at_corner))
    return figures


def run_loop_gain(run):
    """Loop gain of the regulated bleed at mid code, broken at the gates of the bleed pfet."""
    netlist = Path(run["netlist"])
    try:
        text = netlist.read_text()
    except OSError as error:
        raise TesterError(f"{netlist}: cannot read ({error.strerror})") from None
    probed, devices = loopgain.probe_netlist(text)
    log(f"tester: {run['corner']}: probe between {loopgain.BLEED_GATE.upper()} and the gates of {', '.join(devices)}")
    copy = Path(run["dir"]) / "loop_cells.spice"
    copy.write_text(probed)

    driver = f"{loopgain.LNA1_PATH}.{loopgain.BLEED_GATE}"
    probe = f"{loopgain.LNA1_PATH}.{loopgain.PROBE_NET}"
    nodes = [driver, f"{loopgain.LNA1_PATH}.s2", f"{loopgain.LNA1_PATH}.r1"]
    echoes = "\n".join(f'let node = v({node})\necho "node {node} $&node"' for node in nodes)
    body = f"""Vsup vsup 0 {{vdd}}
Vpd pdsrc 0 0
Rsource rfin 0 50
Rload rfout 0 50
{loopgain.probe_elements(driver, probe)}
.param code={MID_CODE}
.control
{STARTED_OP}
op
let supply = -i(Vsup)
echo "supply $&supply"
{echoes}
{loopgain.probe_control(driver, probe)}
.endc"""
    output = simulate(run | {"netlist": str(copy)}, "loopgain", "Ellna bleed loop gain", body)
    check_alive(supply_currents(output, 1), "loop gain")
    for node, volts in re.findall(r"^node (\S+) (\S+)$", output, re.M):
        log(f"tester: {run['corner']}: V({node}) = {float(volts):.4f} V")

    folder = Path(run["dir"])
    freq, gain = loopgain.read_runs(folder / "loop_voltage.dat", folder / "loop_current.dat")
    return loopgain.figures(freq, gain)


# The mu factor is read from 10 MHz to 20 GHz at every code. Each of D1, D2 and G3 is then kicked
# with 1 mA for 1 ns at 5 ns, at codes 0, 8 and 15, and must stop ringing within 20 ns.
MU_SWEEP = "dec 20 1e7 2e10"
KICK_NODES = (("d1", "xdut.xcore.d1"), ("d2", "xdut.xcore.d2"), ("g3", "xdut.xcore.xbuf.g3"))
KICK_CODES = (0, MID_CODE, 15)
KICK_AT = 5e-9
KICK_STOP = 45e-9
KICK_STEP = 10e-12


def mu_sweep(run, state):
    """S-parameters at every code from the started bias, each written to sp_codeN."""
    lines = []
    for index, code in enumerate(CODES):
        lines += [solve(state, code, step=index > 0), f"sp {MU_SWEEP}",
                  f"wrdata sp_code{code} s_1_1 s_2_1 s_1_2 s_2_2"]
    body = PORTS + "\n.control\n" + "\n".join(lines) + "\n.endc"
    output = simulate(run, "mu", "Ellna S-parameters at every code", body, state)
    check_started(output, state, len(CODES), "mu sweep")
    return [Path(run["dir"]) / f"sp_code{code}" for code in CODES]


def kicks(run, state):
    """Transients after a 1 mA, 1 ns kick into each node in turn, each written to kick_NODE_codeN."""
    sources = "\n".join(f"Ikick{label} 0 {node} pulse(0 {{kick_{label}}} {KICK_AT:g} 0.1n 0.1n 1n 1)"
                        for label, node in KICK_NODES)
    params = " ".join(f"kick_{label}=0" for label, _ in KICK_NODES)
    lines = []
    for code in KICK_CODES:
        for label, node in KICK_NODES:
            lines += [f"alterparam kick_{other}={'1m' if other == label else '0'}" for other, _ in KICK_NODES]
            # The kick's own transient keeps the default tolerance, as a ringing of a few
            # percent of the kick is what it looks for.
            lines += [solve(state, code), "option reltol=1e-3", f"tran {KICK_STEP:g} {KICK_STOP:g}",
                      f"let v = v({node})", f"wrdata kick_{label}_code{code} v"]
    body = PORTS + f"\n.param {params}\n{sources}\n.control\n" + "\n".join(lines) + "\n.endc"
    output = simulate(run, "kick", "Ellna kicks at D1, D2 and G3", body, state)
    check_started(output, state, len(KICK_CODES) * len(KICK_NODES), "kicks")
    return [Path(run["dir"]) / f"kick_{label}_code{code}" for code in KICK_CODES for label, _ in KICK_NODES]


def run_stability(run):
    """Least mu factor over the band and every code, once every kick has died down."""
    state = start(run)
    sp_files = mu_sweep(run, state)
    rang = stability.rung(kicks(run, state), "v", KICK_AT)
    if rang:
        raise TesterError(f"kick response rang past 20 ns in {', '.join(path.name for path in rang)}, no mu_min")
    return {"mu_min": stability.mu_min(sp_files)}


def run_function(run):
    code, _ = pick_code(run, start(run))
    gain = power_up_tone(run, code)
    return {"code": code} if gain is None else {"code": code, "gain_db": gain}


PROCEDURES = {"trim": run_trim, "function": run_function, "twotone": run_two_tone, "part": run_trimmed_part,
              "loopgain": run_loop_gain, "stability": run_stability}


def run_procedure(procedure, label):
    """Run one procedure under signoff and print its figures, or nothing when it fails."""
    try:
        run = environment()
        figures = procedure(run)
    except (TesterError, MeasurementError) as error:
        log(f"{label}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.tester", description="Production trim, power-up, two-tone and bleed loop-gain tests of Ellna under signoff.")
    parser.add_argument("procedure", choices=PROCEDURES)
    args = parser.parse_args(argv)
    return run_procedure(PROCEDURES[args.procedure], "tester")


if __name__ == "__main__":
    sys.exit(main())
