"""Parameter fit of the Ellna model"""

import argparse
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from ellna import iip3, noise
from ellna.reader import MeasurementError, check_sweep, check_waveform, read_wrdata
from ellna.sparams import read_sparams

Z0 = 50.0
PAD_FARADS = 150e-15
F0 = 1e9
W0 = 2 * math.pi * F0
F_MID = 1.5e9
BAND = (0.4e9, 2.5e9)

# Orders of the forward path's rational fit: one high-pass pole and two biquads; a third
# biquad joins in the polish on S21
NUMERATOR_ORDER = 5
DENOMINATOR_ORDER = 5
ITERATIONS = 30
# Q of the third biquad's start at the output network's tank
TANK_Q = 2.0
# Largest Q that a biquad's poles may take. The fits that model the transistors well stay
# under 5; at ss_1v62_85, with Cin stacked, the polish once left a pole pair near 9.7 GHz with
# a Q of 3300 under a zero pair beside it, whose ringing filled the model's own two-tone record.
SECTION_Q_MAX = 10.0

# Worst misfits that a fit may leave, in the band unless said otherwise
S11_MISFIT = 0.03
S22_MISFIT = 0.03
S21_MISFIT_DB = 0.2
NF_MISFIT_DB = 0.5


class FitError(MeasurementError):
    """Raised when the model cannot be fitted to the block records."""


@dataclass
class Parameters:
    """Parameters of model/ellna.va, in SI units; s is normalised to 2 pi f0 in the biquads."""

    cc: float
    cg: float
    rg: float
    rf: float
    cf: float
    av: float
    fav: float
    f0: float
    a0: float
    fhp: float
    na1: float
    na2: float
    da1: float
    da2: float
    nb1: float
    nb2: float
    db1: float
    db2: float
    nc1: float
    nc2: float
    dc1: float
    dc2: float
    c3: float
    rinf: float
    rx: float
    cx: float
    co: float
    rz: float
    lz: float
    cz: float
    vn2: float
    in2: float
    in2s: float

    def card(self, name="ellna_card"):
        """ngspice .model line for the OSDI module."""
        values = " ".join(f"{key}={value:.9g}" for key, value in asdict(self).items())
        return f".model {name} ellna_model {values}"


# model responses, pads outside the macro

def input_network(p, s):
    """Macro input impedance and gate impedance to ground."""
    stage = p["av"] / (1 + s / (2 * math.pi * p["fav"]))
    feedback = p["rf"] + 1 / (s * p["cf"])
    gate = 1 / (s * p["cg"] + 1 / p["rg"] + (1 + stage) / feedback)
    return 1 / (s * p["cc"]) + gate, gate


def output_impedance(p, s):
    """rinf, rx || cx, the tank rz || lz || cz and the output coupling co in series.

    The tank stands for the resonance near 0.6 GHz of the follower's gate network (RL2 with
    the coil, Cc23 and Rg3) as the follower's output sees it.
    """
    tank = 1 / (1 / p["rz"] + 1 / (s * p["lz"]) + s * p["cz"])
    return p["rinf"] + p["rx"] / (1 + s * p["rx"] * p["cx"]) + tank + 1 / (s * p["co"])


def biquad(n1, n2, d1, d2, x):
    return (1 + n1 * x + n2 * x ** 2) / (1 + d1 * x + d2 * x ** 2)


def forward(p, s):
    """Open-circuit output over gate voltage."""
    x = s / (2 * math.pi * p["f0"])
    corner = s / (2 * math.pi * p["fhp"])
    return (p["a0"] * corner / (1 + corner)
            * biquad(p["na1"], p["na2"], p["da1"], p["da2"], x)
            * biquad(p["nb1"], p["nb2"], p["db1"], p["db2"], x)
            * biquad(p["nc1"], p["nc2"], p["dc1"], p["dc2"], x))


def with_pad(z, s, pad):
    return 1 / (1 / z + s * pad)


def reflection(z):
    return (z - Z0) / (z + Z0)


def gate_transfer(p, s, pad=PAD_FARADS):
    """Gate voltage over source EMF, with 50 ohm and the pad at RFIN."""
    zin, gate = input_network(p, s)
    port = with_pad(zin, s, pad)
    return port / (port + Z0) * gate / zin


def output_transfer(p, s, pad=PAD_FARADS):
    """Voltage across the 50 ohm load and the pad over the forward path's output."""
    load = with_pad(np.full_like(s, Z0), s, pad)
    return load / (load + output_impedance(p, s))


def sparameters(p, freq, pad=PAD_FARADS):
    """(N, 2, 2) S-matrix of the unilateral model in 50 ohm, pads included."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zin, _ = input_network(p, s)
    z_in = with_pad(zin, s, pad)
    z_out = with_pad(output_impedance(p, s), s, pad)
    matrix = np.zeros((s.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = reflection(z_in)
    matrix[:, 1, 1] = reflection(z_out)
    matrix[:, 1, 0] = 2 * gate_transfer(p, s, pad) * forward(p, s) * output_transfer(p, s, pad)
    return matrix


def input_resistance(p, freq=F_MID):
    """Real part of the macro's input impedance, pads excluded."""
    zin, _ = input_network(p, np.array([2j * math.pi * freq]))
    return float(zin[0].real)


# linear fits

def band_mask(freq, lo=BAND[0], hi=BAND[1]):
    return (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))


def fit_input(freq, s11, pad=PAD_FARADS):
    """Input network from S11."""
    s = 2j * np.pi * freq
    names = ("cc", "cg", "rg", "rf", "cf", "av", "fav")
    low = np.log([1e-12, 1e-16, 50, 10, 1e-13, 0.1, 1e8])
    high = np.log([1e-8, 1e-11, 1e7, 1e4, 1e-9, 100, 1e11])

    def misfit(q):
        p = dict(zip(names, np.exp(q)))
        error = reflection(with_pad(input_network(p, s)[0], s, pad)) - s11
        return np.r_[error.real, error.imag]

    best = None
    # a few starts, since the coupling and feedback capacitors trade against each other
    for cc in (30e-12, 300e-12):
        for av in (5.0, 15.0):
            start = np.log([cc, 0.5e-12, 5e3, 400, 7e-12, av, 4e9])
            result = least_squares(misfit, start, bounds=(low, high), x_scale=1.0)
            if best is None or result.cost < best.cost:
                best = result
    p = dict(zip(names, np.exp(best.x)))
    worst = float(np.max(np.abs(reflection(with_pad(input_network(p, s)[0], s, pad)) - s11)))
    if worst > S11_MISFIT:
        raise FitError(f"input network misses S11 by {worst:.3f}, more than {S11_MISFIT}")
    return p, worst


def fit_output(freq, s22, pad=PAD_FARADS):
    """Output network from S22."""
    s = 2j * np.pi * freq
    names = ("rinf", "rx", "cx", "co", "rz", "lz", "cz")
    low = np.log([0.1, 0.1, 1e-15, 1e-12, 1e-3, 1e-12, 1e-15])
    high = np.log([1e3, 1e3, 1e-9, 1e-8, 1e3, 1e-5, 1e-8])

    def misfit(q):
        p = dict(zip(names, np.exp(q)))
        error = reflection(with_pad(output_impedance(p, s), s, pad)) - s22
        return np.r_[error.real, error.imag]

    best = None
    # starts with the tank tuned low, mid and high in the band, weak and strong
    for f_tank in (0.4e9, 0.6e9, 0.9e9, 1.5e9):
        for rz in (0.1, 1.0, 4.0):
            lz = 1e-9
            cz = 1 / ((2 * np.pi * f_tank) ** 2 * lz)
            start = np.log([12, 20, 1e-12, 40e-12, rz, lz, cz])
            result = least_squares(misfit, start, bounds=(low, high))
            if best is None or result.cost < best.cost:
                best = result
    p = dict(zip(names, np.exp(best.x)))
    worst = float(np.max(np.abs(reflection(with_pad(output_impedance(p, s), s, pad)) - s22)))
    if worst > S22_MISFIT:
        raise FitError(f"output network misses S22 by {worst:.3f}, more than {S22_MISFIT}")
    return p, worst


def rational(target, x, numerator_order, denominator_order, iterations=ITERATIONS):
    """N(x)/D(x) with N(0) = 0 and D(0) = 1, by Sanathanan-Koerner iteration.

    Poles that land in the right half-plane are reflected, so D stays stable.
    Coefficients are returned lowest order first.
    """
    weight_den = np.ones_like(x)
    numerator = denominator = None
    for _ in range(iterations):
        weight = 1 / (np.abs(weight_den) * np.abs(target))
        columns = [x ** k for k in range(1, numerator_order + 1)]
        columns += [-target * x ** k for k in range(1, denominator_order + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        rhs = target * weight
        solution, *_ = np.linalg.lstsq(np.r_[matrix.real, matrix.imag], np.r_[rhs.real, rhs.imag], rcond=None)
        numerator = np.r_[0.0, solution[:numerator_order]]
        denominator = np.r_[1.0, solution[numerator_order:]]
        poles = np.roots(denominator[::-1])
        if np.any(poles.real > 0):
            poles = np.where(poles.real > 0, -poles.conj(), poles)
            monic = np.real(np.poly(poles))[::-1]
            denominator = monic / monic[0]
        weight_den = np.polyval(denominator[::-1], x)
    return numerator, denominator


def pairs(roots):
    """Roots grouped into conjugate or real pairs, in order of magnitude."""
    roots = sorted(roots, key=abs)
    complex_roots = [root for root in roots if abs(root.imag) > 1e-9 * max(abs(root), 1e-30)]
    real_roots = [root.real for root in roots if abs(root.imag) <= 1e-9 * max(abs(root), 1e-30)]
    groups = []
    upper = sorted((root for root in complex_roots if root.imag > 0), key=abs)
    for root in upper:
        groups.append((root, root.conjugate()))
    for first, second in zip(real_roots[0::2], real_roots[1::2]):
        groups.append((complex(first), complex(second)))
    return sorted(groups, key=lambda group: abs(group[0])), real_roots[len(real_roots) // 2 * 2:]


def quadratic(group):
    """1 + b1 x + b2 x^2 with roots group."""
    first, second = group
    product = (first * second).real
    total = (first + second).real
    if abs(product) < 1e-30:
        raise FitError("a root at zero frequency cannot be normalised")
    return -total / product, 1 / product


def section_q(d1, d2):
    """Q of the poles of 1 + d1 x + d2 x^2, infinite when undamped."""
    return math.sqrt(d2) / d1 if d1 > 0 else math.inf


def damping_excess(values, limit=SECTION_Q_MAX):
    """How far each of the three denominators (d1, d2) in values lies over the Q limit, or 0."""
    return np.array([max(0.0, min(section_q(d1, d2), 1e6) - limit) for d1, d2 in values])


def check_damping(p, limit=SECTION_Q_MAX):
    """Refuse a fit whose biquad poles ring with a Q over the limit."""
    for section in ("a", "b", "c"):
        q = section_q(p[f"d{section}1"], p[f"d{section}2"])
        if q > limit * 1.01:
            raise FitError(f"biquad {section} of the forward path has poles with a Q of {q:.3g}, over {limit:g}")


def fit_forward(freq, s21, inp, out, pad=PAD_FARADS):
    """Forward path from S21, once the input and output networks are known."""
    s = 2j * np.pi * freq
    p = dict(inp, **out, f0=F0)
    target = s21 / (2 * gate_transfer(p, s, pad) * output_transfer(p, s, pad))
    x = s / W0
    numerator, denominator = rational(target, x, NUMERATOR_ORDER, DENOMINATOR_ORDER)

    poles = np.roots(denominator[::-1])
    real_poles = sorted((root.real for root in poles if abs(root.imag) <= 1e-9 * abs(root)), key=abs)
    if not real_poles:
        raise FitError("the forward path has no real pole for its high-pass")
    corner = real_poles[0]
    rest = list(poles)
    rest.pop(int(np.argmin([abs(root - corner) for root in rest])))
    pole_groups, leftover = pairs(rest)
    zeros = np.roots(numerator[1:][::-1])
    zero_groups, zero_leftover = pairs(zeros)
    if leftover or zero_leftover or len(pole_groups) != 2 or len(zero_groups) != 2:
        raise FitError("the forward path does not split into a high-pass and two biquads")

    # gain: H = k x N'(x) / D(x), with N'(0) = numerator[1] and D(0) = 1
    da = quadratic(pole_groups[0])
    db = quadratic(pole_groups[1])
    na = quadratic(zero_groups[0])
    nb = quadratic(zero_groups[1])
    fhp = -corner * F0
    a0 = numerator[1] * (-corner)
    # a third biquad starts neutral at the output network's tank, for the resonance of the
    # follower's gate network that the forward path shares with the output
    x_tank = 1 / (2 * np.pi * math.sqrt(p["lz"] * p["cz"]) * F0)
    dc = (1 / (TANK_Q * x_tank), 1 / x_tank ** 2)
    p.update(a0=float(a0), fhp=float(fhp), na1=na[0], na2=na[1], da1=da[0], da2=da[1],
             nb1=nb[0], nb2=nb[1], db1=db[0], db2=db[1], nc1=dc[0], nc2=dc[1], dc1=dc[0], dc2=dc[1])
    if fhp <= 0 or min(da[1], db[1]) <= 0 or min(da[0], db[0]) < 0:
        raise FitError("the forward path fit has an unstable pole")

    # polish the sections on S21 itself, with the poles held in the left half-plane
    names = ("a0", "fhp", "na1", "na2", "da1", "da2", "nb1", "nb2", "db1", "db2", "nc1", "nc2", "dc1", "dc2")
    gates = 2 * gate_transfer(p, s, pad) * output_transfer(p, s, pad)

    def misfit(values):
        trial = dict(p, **dict(zip(names, values)))
        error = gates * forward(trial, s) / s21 - 1
        sections = [(trial[f"d{section}1"], trial[f"d{section}2"]) for section in ("a", "b", "c")]
        return np.r_[error.real, error.imag, damping_excess(sections)]

    start = np.array([p[name] for name in names])
    low = np.array([-np.inf, 1e3, -np.inf, -np.inf, 0, 1e-12, -np.inf, -np.inf, 0, 1e-12, -np.inf, -np.inf, 0, 1e-12])
    high = np.full(len(names), np.inf)
    result = least_squares(misfit, np.clip(start, low, high), bounds=(low, high), x_scale=np.maximum(np.abs(start), 1e-3))
    p.update(zip(names, map(float, result.x)))
    check_damping(p)

    fitted = 2 * gate_transfer(p, s, pad) * forward(p, s) * output_transfer(p, s, pad)
    error = 20 * np.log10(np.abs(fitted) / np.abs(s21))
    worst = float(np.max(np.abs(error[band_mask(freq)])))
    if worst > S21_MISFIT_DB:
        raise FitError(f"forward path misses S21 by {worst:.3f} dB in the band, more than {S21_MISFIT_DB}")
    return {key: p[key] for key in ("f0",) + names}, worst


# noise and cubic

def noise_terms(p, freq, pad=PAD_FARADS, rs=Z0):
    """Source noise at the gate, and the gate's share of each input-referred term, per frequency."""
    s = 2j * np.pi * freq
    _, gate = input_network(p, s)
    source_side = 1 / (s * p["cc"]) + with_pad(np.full_like(s, rs), s, pad)
    gate_node = np.abs(1 / (1 / gate + 1 / source_side)) ** 2
    source_at_gate = 4 * noise.BOLTZMANN * noise.T0 * rs * np.abs(gate_transfer(p, s, pad)) ** 2
    terms = np.column_stack([np.ones_like(freq), gate_node, gate_node * (freq / p["f0"]) ** 2])
    return source_at_gate, terms


def noise_figure_db(p, freq, pad=PAD_FARADS, rs=Z0):
    """Noise figure of the model from its noise parameters, source at 290 K."""
    freq = np.asarray(freq, dtype=float)
    source_at_gate, terms = noise_terms(p, freq, pad, rs)
    excess = terms @ np.array([p["vn2"], p["in2"], p["in2s"]])
    return 10 * np.log10(1 + excess / source_at_gate)


def fit_noise(freq, inoise, p, pad=PAD_FARADS, rs=Z0):
    """Input-referred noise at the gate from the amplifier's inoise_spectrum.

    A voltage in series with the gate and a current into it, white and rising
    as f^2, are fitted by non-negative least squares on the excess noise factor.
    """
    freq = np.asarray(freq, dtype=float)
    factor = 10 ** (noise.nf_db(freq, inoise, rs) / 10)
    source_at_gate, terms = noise_terms(p, freq, pad, rs)
    target = (factor - 1) * source_at_gate
    scale = target.mean() / terms.mean(axis=0)
    weights, _ = nnls(terms * scale / target[:, None], np.ones_like(freq))
    vn2, in2, in2s = weights * scale
    model = 1 + terms @ (weights * scale) / source_at_gate
    worst = float(np.max(np.abs(10 * np.log10(model / factor))))
    if worst > NF_MISFIT_DB:
        raise FitError(f"input-referred noise misses the noise figure by {worst:.3f} dB, more than {NF_MISFIT_DB}")
    return {"vn2": float(vn2), "in2": float(in2), "in2s": float(in2s)}, worst


def fit_cubic(t, source, output, f1, f2, p, pad=PAD_FARADS, periods=1):
    """Cubic coefficient at the gate, in 1/V^2, from the IM3 products of a two-tone record.

    The record's last window is a whole number of periods of the spacing. The
    gate phasors come from the source through the fitted input network, and
    each IM3 product is referred back through the fitted forward path. The
    worse product sets the magnitude, and the sign is that of the real part
    of the ratio of measured to predicted product (negative compresses).
    Returns the coefficient and the phase of that ratio in degrees.
    """
    t, source = check_waveform(t, source, "source record", least=8)
    _, output = check_waveform(t, output, "output record", least=8)
    window = periods / abs(f2 - f1)
    if t[-1] - window < t[0]:
        raise FitError(f"two-tone record of {t[-1] - t[0]:g} s is shorter than its window of {window:g} s")
    frequencies = iip3.fit_frequencies(f1, f2, window)
    start, stop = t[-1] - window, t[-1]
    emf, _ = iip3.phasors(t, source, frequencies, start, stop)
    measured, _ = iip3.phasors(t, output, frequencies, start, stop)

    s = 2j * np.pi * np.array(frequencies[:4])
    gate = emf[:2] * gate_transfer(p, s[:2], pad)
    path = forward(p, s[2:]) * output_transfer(p, s[2:], pad)
    predicted = np.array([0.75 * gate[0] ** 2 * np.conj(gate[1]) * path[0],
                          0.75 * gate[1] ** 2 * np.conj(gate[0]) * path[1]])
    if np.any(np.abs(predicted) == 0) or np.any(np.abs(emf[:2]) == 0):
        raise FitError("a tone is missing from the two-tone record")
    ratio = measured[2:4] / predicted
    worse = int(np.argmax(np.abs(ratio)))
    magnitude = float(np.abs(ratio[worse]))
    if magnitude < iip3.FLOOR:
        raise FitError("the IM3 products are below the record's rounding, no cubic term")
    sign = -1.0 if ratio[worse].real < 0 else 1.0
    return sign * magnitude, float(np.degrees(np.angle(ratio[worse] * sign)))


# whole fit

@dataclass
class Fit:
    parameters: Parameters
    s11_misfit: float
    s22_misfit: float
    s21_misfit_db: float
    nf_misfit_db: float
    cubic_phase_deg: float


def fit_records(band_path, noise_path, twotone_path, f1, f2, pad=PAD_FARADS,
                source="v(source)", output="v(rfout)"):
    """Fit every parameter from the three block records of one corner."""
    freq, s = read_sparams(band_path)
    inp, s11_misfit = fit_input(freq, s[:, 0, 0], pad)
    out, s22_misfit = fit_output(freq, s[:, 1, 1], pad)
    fwd, s21_misfit = fit_forward(freq, s[:, 1, 0], inp, out, pad)
    p = dict(inp, **out, **fwd)

    data = read_wrdata(noise_path)
    noise_freq, inoise = check_sweep(data.scale, data.vector("inoise_spectrum"), "inoise_spectrum")
    noise_parameters, nf_misfit = fit_noise(noise_freq, inoise, p, pad)
    p.update(noise_parameters)

    record = read_wrdata(twotone_path)
    c3, phase = fit_cubic(record.scale, record.vector(source), record.vector(output), f1, f2, p, pad)
    p["c3"] = c3
    missing = {field.name for field in fields(Parameters)} - set(p)
    if missing:
        raise FitError(f"no value for {', '.join(sorted(missing))}")
    parameters = Parameters(**{field.name: float(p[field.name]) for field in fields(Parameters)})
    return Fit(parameters, s11_misfit, s22_misfit, s21_misfit, nf_misfit, phase)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ellna.modelfit",
        description="Fit the Ellna model to block records and print its .model card.")
    parser.add_argument("band", help="wrdata file of the S-parameter sweep")
    parser.add_argument("noise", help="wrdata file of the .noise spectrum")
    parser.add_argument("twotone", help="wrdata file of the two-tone transient")
    parser.add_argument("--f1", type=float, required=True, help="first tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="second tone in Hz")
    args = parser.parse_args(argv)
    try:
        fit = fit_records(Path(args.band), Path(args.noise), Path(args.twotone), args.f1, args.f2)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(fit.parameters.card())
    return 0


if __name__ == "__main__":
    sys.exit(main())
