"""Noise figure from .noise"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ellna.reader import (MeasurementError, band_values, check_sweep,
                          interpolate_at, read_wrdata)

BOLTZMANN = 1.380649e-23
T0 = 290.0

F_LO = 0.4e9
F_HI = 2.5e9
F_MID = 1.5e9


def nf_db(freq, inoise, rs=50.0):
    """Noise figure in dB per frequency from the input-referred noise density.

    inoise is in V/sqrt(Hz), referred to the source EMF, and includes the
    noise of the source resistor rs held at 290 K.
    """
    freq, inoise = check_sweep(freq, inoise, "inoise_spectrum")
    if np.iscomplexobj(inoise):
        raise MeasurementError("inoise_spectrum must be real")
    if not rs > 0:
        raise MeasurementError(f"source resistance {rs!r} must be positive")
    if np.any(inoise <= 0):
        raise MeasurementError("inoise_spectrum must be positive")
    factor = inoise ** 2 / (4 * BOLTZMANN * T0 * rs)
    return 10 * np.log10(factor)


def band_figures(freq, inoise, rs=50.0, f_lo=F_LO, f_hi=F_HI, f_mid=F_MID):
    """nf_max_db over f_lo..f_hi and nf_1g5_db at f_mid."""
    nf = nf_db(freq, inoise, rs)
    freq = np.asarray(freq, dtype=float)
    return {
        "nf_max_db": float(band_values(freq, nf, f_lo, f_hi).max()),
        "nf_1g5_db": interpolate_at(freq, nf, f_mid),
    }


# Device paths of each group in the top cell, and what is left to the source
GROUPS = {
    "m1": ("xdut.xcore.xlna1.xm1.",),
    "rf": ("xdut.xcore.xlna1.xrf.",),
    "rl1": ("xdut.xcore.xlna1.xrl1.",),
    "bleed": ("xdut.xcore.xlna1.xrb.",),
    "stage1_other": ("xdut.xcore.xlna1.",),
    "stage2": ("xdut.xcore.xlna2.", "xdut.xcoil."),
    "buffer": ("xdut.xcore.xbuf.",),
    "bias": ("xdut.xcore.xbias.", "xdut.xcore.xdecap."),
}

# Input-stage devices known by their kind and nets, since an extracted netlist renumbers them
STAGE1_NETS = {
    "m1": (("nfet", "g1", {"s2"}),),
    "rf": (("res", None, {"fb", "g1"}),),
    "rl1": (("res", None, {"vdd", "d1"}),),
    "bleed": (("res", None, {"vdd", "bs"}), ("pfet", "pg", {"s2", "bs"})),
}
STAGE1_PATH = "xdut.xcore.xlna1."


def classify(fields):
    """Group name of one instance line of the input stage, or None."""
    model = next((field for field in fields[1:] if field.lower().startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    nets = [net.lower() for net in fields[1:fields.index(model)]]
    kind = next((kind for kind in ("nfet", "pfet", "res") if f"{kind}_" in model.lower()), None)
    for name, devices in STAGE1_NETS.items():
        for wanted, gate, pins in devices:
            if kind != wanted:
                continue
            if kind in ("nfet", "pfet") and len(nets) == 4 and nets[1] == gate and pins <= {nets[0], nets[2]}:
                return name
            if kind == "res" and len(nets) >= 2 and set(nets[:2]) == pins:
                return name
    return None


def stage1_groups(netlist, cell="ellna_lna1"):
    """GROUPS with the input stage's devices named as the netlist names them."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasurementError(f"{path}: no subcircuit {cell}")

    found = {name: [] for name in STAGE1_NETS}
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            name = classify(fields)
            if name:
                found[name].append(f"{STAGE1_PATH}{fields[0].lower()}.")
    missing = [name for name, prefixes in found.items() if not prefixes]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} found in {cell}")

    groups = {name: tuple(prefixes) for name, prefixes in found.items()}
    groups.update({name: prefixes for name, prefixes in GROUPS.items() if name not in groups})
    return groups


DEVICE_TOTAL = re.compile(r"^onoise[._]([a-z])\.(.*)$", re.I)
DEVICE_PART = re.compile(r"(\.msky130_fd_pr__[np]fet_\w+\.\w+|_(1overf|thermal))$", re.I)


def device_densities(data):
    """Output noise density of each device from a noise1 plot with pts_per_summary set.

    Only the per-device totals are kept, not their parts (thermal, 1/f, id).
    """
    densities = {}
    for name in data.names:
        match = DEVICE_TOTAL.match(name)
        if match and not DEVICE_PART.search(name):
            densities[match[2].lower()] = np.asarray(data.vector(name), dtype=float)
    if not densities:
        raise MeasurementError("no per-device noise vectors; run .noise with pts_per_summary")
    return densities


def shares(freq, total, densities, f, groups=GROUPS):
    """Percent of the output noise power of each group at f, the first group that matches a device wins."""
    total_power = interpolate_at(freq, np.asarray(total, dtype=float) ** 2, f)
    if not total_power > 0:
        raise MeasurementError("total output noise must be positive")
    result = {name: 0.0 for name in groups}
    result["other"] = 0.0
    for path, density in densities.items():
        group = next((name for name, prefixes in groups.items() if path.startswith(prefixes)), "other")
        result[group] += 100 * interpolate_at(freq, density ** 2, f) / total_power
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.noise",
        description="Print the noise figure of a .noise run written by wrdata.")
    parser.add_argument("file", help="wrdata file with inoise_spectrum")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        figures = band_figures(data.scale, data.vector("inoise_spectrum"), args.rs)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
