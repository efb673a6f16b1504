"""Bleed loop gain"""

import re

import numpy as np

from ellna.reader import MeasurementError, check_sweep, read_wrdata

# The bleed pfet is found by its nets, since an extraction renumbers its fingers.
BLEED_GATE = "pg"
BLEED_ENDS = {"s2", "bs"}
PROBE_NET = "loop_probe"
LNA1_PATH = "xdut.xcore.xlna1"

START_HZ = 1e3
STOP_HZ = 100e6
POINTS_PER_DECADE = 40


def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_bleed_pfet(fields):
    if not fields or fields[0][0].lower() not in "xm":
        return False
    model = next((field for field in fields[1:] if "pfet" in field.lower() and "=" not in field), None)
    if model is None:
        return False
    nets = [net.lower() for net in fields[1:fields.index(model)]]
    if len(nets) != 4:
        return False
    drain, gate, source, _ = nets
    return gate == BLEED_GATE and bool({drain, source} & BLEED_ENDS)


def probe_netlist(text, cell="ellna_lna1"):
    """Netlist with the gates of the bleed pfets in cell moved onto PROBE_NET, and the names of those devices."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise MeasurementError(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"^\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")

    body_nets = {net.lower() for line in lines[start:end] for net in line.split()}
    if PROBE_NET in body_nets:
        raise MeasurementError(f"{cell} already has a net {PROBE_NET}")

    moved = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if is_bleed_pfet(fields):
            fields[2] = PROBE_NET
            lines[index] = " ".join(fields)
            moved.append(fields[0])
    if not moved:
        raise MeasurementError(f"no bleed pfet (gate {BLEED_GATE.upper()}, drain or source on S2 or BS) in {cell}")
    return "\n".join(lines) + "\n", moved


def probe_elements(driver, probe):
    """Tian probe: a series source from driver to probe and a current source into driver, both without AC."""
    return f"""Vloop {probe} {driver} dc 0 ac 0
Iloop 0 {driver} dc 0 ac 0"""


def probe_control(driver, probe, prefix="loop"):
    """Control lines for the voltage and then the current injection, each written to PREFIX_voltage.dat and PREFIX_current.dat."""
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    keep = f"""let driver = v({driver})
let probe = v({probe})
let current = i(Vloop)"""
    return f"""alter vloop acmag=1
alter iloop acmag=0
{sweep}
{keep}
wrdata {prefix}_voltage.dat driver probe current
alter vloop acmag=0
alter iloop acmag=1
{sweep}
{keep}
wrdata {prefix}_current.dat driver probe current"""


def tian(driver_v, probe_v, current_i):
    """Loop gain from the voltage run (driver and probe voltages) and the current run (probe source current).

    The voltage ratio is -v(driver)/v(probe), the current ratio -(1 + i)/i for a unit current into the
    driver node, and Middlebrook's combination of the two gives the loop gain, positive at DC for a
    negative feedback loop.
    """
    driver_v, probe_v, current_i = (np.asarray(values, dtype=complex) for values in (driver_v, probe_v, current_i))
    if np.any(probe_v == 0) or np.any(current_i == 0):
        raise MeasurementError("a probe reading is zero, so the probe is not in the loop")
    voltage_ratio = -driver_v / probe_v
    current_ratio = -(1 + current_i) / current_i
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("the voltage and current ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_runs(voltage_path, current_path):
    """Frequency and loop gain from the two wrdata files of probe_control."""
    voltage = read_wrdata(voltage_path)
    current = read_wrdata(current_path)
    for data in (voltage, current):
        for name in ("driver", "probe", "current"):
            if not np.iscomplexobj(data.vector(name)):
                raise MeasurementError(f"{data.path}: {name} is not complex, so not an AC run")
    if voltage.scale.shape != current.scale.shape or not np.allclose(voltage.scale, current.scale, rtol=1e-9):
        raise MeasurementError(f"{voltage_path} and {current_path} have different sweeps")
    gain = tian(voltage.vector("driver"), voltage.vector("probe"), current.vector("current"))
    freq, gain = check_sweep(voltage.scale, gain, "loop gain")
    return freq, gain


def margins(freq, gain):
    """Phase margin in degrees and frequency at each place where the loop gain falls through unity."""
    freq, gain = check_sweep(freq, gain, "loop gain")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero somewhere in the sweep")
    if gain[0].real <= 0:
        raise MeasurementError(f"loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, so the loop is not negative feedback there")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    found = []
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((float(np.exp(log_f)), float(180 + at_crossing)))
    if not found:
        raise MeasurementError(f"no unity crossing of the loop gain from {freq[0]:g} to {freq[-1]:g} Hz "
                               f"(|T| from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    return found


def figures(freq, gain):
    """pm_deg, the least margin over every unity crossing, ugf_mhz, the highest crossing, and the gain at the lowest frequency."""
    found = margins(freq, gain)
    return {
        "pm_deg": min(margin for _, margin in found),
        "ugf_mhz": max(f for f, _ in found) / 1e6,
        "loop_gain_low_db": float(20 * np.log10(abs(gain[0]))),
    }
