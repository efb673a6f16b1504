"""Model fit tests"""

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, run_ngspice, write_wrdata
from ellna import modelfit
from ellna.reader import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0
F1, F2 = 1.5e9, 1.52e9
PIN_DBM = -35.0

# element values of tests/cases/known_twoport.spice
KNOWN = {"cc": 60e-12, "cg": 1e-12, "rg": 2e3, "rf": 380.0, "cf": 4e-12, "av": 9.0, "fav": 3.5e9}
KNOWN_VN2 = 4 * BOLTZMANN * T0 * 100
KNOWN_IN2 = 4 * BOLTZMANN * T0 / 2e3


def known_input_resistance(f):
    s = 2j * math.pi * f
    stage = KNOWN["av"] / (1 + s / (2 * math.pi * KNOWN["fav"]))
    feedback = KNOWN["rf"] + 1 / (s * KNOWN["cf"])
    gate = 1 / (s * KNOWN["cg"] + 1 / KNOWN["rg"] + (1 + stage) / feedback)
    return (1 / (s * KNOWN["cc"]) + gate).real


def known_forward(f):
    """Open-circuit output over gate voltage of the known two-port, from its element values."""
    s = 2j * math.pi * f
    high_pass = s * 1e3 * 6.3662e-12 / (1 + s * 1e3 * 6.3662e-12)
    poles = 1 / (1 + s * 33.157 * 1e-12 + s ** 2 * 0.70362e-9 * 1e-12)
    lead = 500 / 1500 * (1 + s * 1e3 * 1.061e-12) / (1 + s * 1e3 * 500 / 1500 * 1.061e-12)
    pole = 1 / (1 + s * 1e3 * 39.789e-15)
    return 9 * high_pass * poles * lead * pole


DECK = """* Known two-port {what}
.include {case}
.param c3={c3}
.temp 16.85
X1 rfin rfout known_twoport
Cpadin rfin 0 150f
Cpadout rfout 0 150f
{body}
.end
"""

BAND = """Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
sp lin 99 0.1e9 5e9
wrdata band.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc"""

NOISE = """Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vsource lin 43 0.4e9 2.5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum
.endc"""

TWO_TONE = """Vtone1 source tone2 dc 0 sin(0 {emf:.6g} {f1:g} 0)
Vtone2 tone2 0 dc 0 sin(0 {emf:.6g} {f2:g} 0)
Rsource source rfin 50
Rload rfout 0 50 noisy=0
.option reltol=1e-6
.control
set wr_singlescale
set wr_vecnames
tran 5p 150n 0 5p
wrdata twotone.dat v(source) v(rfout)
.endc"""


def records(folder, c3=-180.0):
    """Run the known two-port's three block records in folder."""
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))
    runs = (("band", BAND), ("noise", NOISE), ("twotone", TWO_TONE.format(emf=emf, f1=F1, f2=F2)))
    paths = []
    for name, body in runs:
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(what=name, case=CASES / "known_twoport.spice", c3=c3, body=body))
        paths.append(run_ngspice(deck, folder, f"{name}.dat"))
    return paths


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    paths = records(folder)
    return folder, paths, modelfit.fit_records(*paths, F1, F2)


def test_known_two_port_is_recovered(known):
    _, _, fit = known
    p = vars(fit.parameters)
    rin = modelfit.input_resistance(p)
    gain = abs(modelfit.forward(p, np.array([2j * math.pi * 1.5e9]))[0])
    print(f"input resistance {rin:.3f} ohm, known {known_input_resistance(1.5e9):.3f} ohm")
    print(f"forward gain {gain:.4f}, known {abs(known_forward(1.5e9)):.4f}")
    print(f"cubic {p['c3']:.2f} per V^2, known -180, phase {fit.cubic_phase_deg:.2f} deg")
    print(f"misfits: S11 {fit.s11_misfit:.4f}, S22 {fit.s22_misfit:.4f}, S21 {fit.s21_misfit_db:.4f} dB, "
          f"NF {fit.nf_misfit_db:.4f} dB")
    assert rin == pytest.approx(known_input_resistance(1.5e9), rel=0.01)
    assert gain == pytest.approx(abs(known_forward(1.5e9)), rel=0.01)
    assert p["c3"] == pytest.approx(-180, rel=0.03)
    assert abs(fit.cubic_phase_deg) < 2


def test_known_noise_is_recovered(known):
    _, _, fit = known
    p = fit.parameters
    print(f"vn2 {p.vn2:.4g} V^2/Hz (known {KNOWN_VN2:.4g}), in2 {p.in2:.4g} A^2/Hz (known {KNOWN_IN2:.4g}), "
          f"in2s {p.in2s:.3g}")
    assert p.vn2 == pytest.approx(KNOWN_VN2, rel=0.1)
    assert p.in2 + p.in2s == pytest.approx(KNOWN_IN2, rel=0.3)
    assert fit.nf_misfit_db < 0.05


def test_card_names_every_parameter(known):
    _, _, fit = known
    card = fit.parameters.card()
    print(card)
    assert card.startswith(".model ellna_card ellna_model ")
    names = [item.split("=")[0] for item in card.split()[3:]]
    assert names == [field for field in vars(fit.parameters)]
    assert "c3=-1" in card


def test_expanding_cubic_keeps_its_sign(tmp_path):
    paths = records(tmp_path, c3=180.0)
    fit = modelfit.fit_records(*paths, F1, F2)
    print(f"cubic {fit.parameters.c3:.2f} per V^2, known +180")
    assert fit.parameters.c3 == pytest.approx(180, rel=0.03)


def test_missing_record_fails(known, tmp_path):
    _, (band, noise, twotone), _ = known
    with pytest.raises(MeasurementError, match="cannot read"):
        modelfit.fit_records(band, tmp_path / "noise.dat", twotone, F1, F2)
    with pytest.raises(MeasurementError, match="cannot read"):
        modelfit.fit_records(tmp_path / "band.dat", noise, twotone, F1, F2)


def test_garbled_records_fail(known, tmp_path):
    _, (band, noise, twotone), _ = known

    # a number lost in the S-parameter sweep
    lines = band.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "band.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        modelfit.fit_records(garbled, noise, twotone, F1, F2)

    # a noise record without its spectrum
    wrong = tmp_path / "noise.dat"
    wrong.write_text(noise.read_text().replace("inoise_spectrum", "onoise_spectrum"))
    with pytest.raises(MeasurementError, match="inoise_spectrum"):
        modelfit.fit_records(band, wrong, twotone, F1, F2)

    # a two-tone record cut short of its window
    lines = twotone.read_text().splitlines()
    short = tmp_path / "twotone.dat"
    short.write_text("\n".join(lines[: len(lines) // 5]) + "\n")
    with pytest.raises(MeasurementError, match="shorter"):
        modelfit.fit_records(band, noise, short, F1, F2)


def test_worse_product_sets_the_cubic(known, tmp_path):
    # The output is made by hand from the fitted linear path, with one product 6 dB above the other.
    _, _, fit = known
    p = vars(fit.parameters)
    t = np.arange(0, 150e-9, 5e-12)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))
    source = emf * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    tones = np.array([F1, F2, 2 * F1 - F2, 2 * F2 - F1])
    s = 2j * np.pi * tones
    gate = emf * modelfit.gate_transfer(p, s[:2])
    path = modelfit.forward(p, s) * modelfit.output_transfer(p, s)
    cubic = -200.0
    for louder in (0, 1):
        products = [0.75 * cubic * gate[0] ** 2 * np.conj(gate[1]), 0.75 * cubic * gate[1] ** 2 * np.conj(gate[0])]
        products[1 - louder] *= 0.5
        phasors = np.r_[gate * path[:2], np.array(products) * path[2:]]
        output = sum((phasor * np.exp(1j * 2 * np.pi * f * t)).real for phasor, f in zip(phasors, tones))
        c3, phase = modelfit.fit_cubic(t, source, output, F1, F2, p)
        print(f"louder product {'lower' if louder == 0 else 'upper'}: cubic {c3:.2f}, phase {phase:.2f} deg")
        assert c3 == pytest.approx(cubic, rel=0.01)
        assert abs(phase) < 1


def test_forward_fit_refuses_a_poor_match(known):
    _, (band, _, _), fit = known
    from ellna.sparams import read_sparams

    freq, s = read_sparams(band)
    p = vars(fit.parameters)
    inp = {name: p[name] for name in ("cc", "cg", "rg", "rf", "cf", "av", "fav")}
    out = {name: p[name] for name in ("rinf", "rx", "cx", "co", "rz", "lz", "cz")}
    # a notch that five poles cannot follow
    notched = s[:, 1, 0] * (1 - 0.5 * np.exp(-((freq - 1.5e9) / 40e6) ** 2))
    with pytest.raises(modelfit.FitError, match="misses S21"):
        modelfit.fit_forward(freq, notched, inp, out)


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# the output network of the fit at tt_1v80_27, with its tank at 0.62 GHz
TANK_NETWORK = {"rinf": 15.4, "rx": 13.5, "cx": 1.49e-12, "co": 39.2e-12, "rz": 4.06, "lz": 0.954e-9, "cz": 68.0e-12}
TANK_FREQ = np.linspace(0.1e9, 5e9, 99)


def tank_s22():
    s = 2j * np.pi * TANK_FREQ
    return modelfit.reflection(modelfit.with_pad(modelfit.output_impedance(TANK_NETWORK, s), s, modelfit.PAD_FARADS))


def test_output_fit_recovers_a_tank():
    known = TANK_NETWORK
    p, worst = modelfit.fit_output(TANK_FREQ, tank_s22())
    tank = 1 / (2 * np.pi * math.sqrt(p["lz"] * p["cz"]))
    print(f"tank at {tank / 1e9:.3f} GHz, rz {p['rz']:.3f} ohm, misfit {worst:.2e}")
    assert worst < 1e-3
    assert tank == pytest.approx(1 / (2 * np.pi * math.sqrt(known["lz"] * known["cz"])), rel=0.02)
    assert p["rz"] == pytest.approx(known["rz"], rel=0.05)
    # at the tank, the real part of the output impedance holds rinf, rx's share and rz
    at = np.array([2j * np.pi * tank])
    assert modelfit.output_impedance(p, at)[0].real == pytest.approx(
        modelfit.output_impedance(known, at)[0].real, rel=0.01)


def test_output_fit_refuses_a_notch():
    notched = tank_s22() * (1 - 0.3 * np.exp(-((TANK_FREQ - 2e9) / 50e6) ** 2))
    with pytest.raises(modelfit.FitError, match="misses S22"):
        modelfit.fit_output(TANK_FREQ, notched)


def test_section_q():
    # 1 + x + x^2 has Q 1, and 1 + 0.1 x + 0.25 x^2 has Q 0.5 / 0.1 = 5
    assert modelfit.section_q(1.0, 1.0) == pytest.approx(1.0)
    assert modelfit.section_q(0.1, 0.25) == pytest.approx(5.0)
    assert modelfit.section_q(0.0, 0.25) == math.inf
    excess = modelfit.damping_excess([(0.1, 0.25), (0.01, 0.25), (0.0, 0.25)])
    assert excess[0] == 0 and excess[1] == pytest.approx(40.0) and excess[2] > 1e5


@pytest.mark.parametrize("ringing", ["a", "c"])
def test_undamped_section_is_refused(ringing):
    p = {"da1": 0.5, "da2": 0.1, "db1": 0.05, "db2": 0.01, "dc1": 5.0, "dc2": 4.0}
    modelfit.check_damping(p)
    p[f"d{ringing}1"] = p[f"d{ringing}2"] ** 0.5 / 30
    with pytest.raises(modelfit.FitError, match=f"biquad {ringing} .* Q of 30"):
        modelfit.check_damping(p)
