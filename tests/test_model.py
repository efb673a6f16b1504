"""Verilog-A model tests"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import REPO, run_ngspice
from ellna import iip3, modelfit, noise
from ellna.reader import read_wrdata
from ellna.sparams import read_sparams

# A fit of the typical corner, and one with the stage gain at its bound and low-frequency sections
TYPICAL = dict(cc=9.66e-11, cg=1.13e-12, rg=384.0, rf=374.6, cf=2.81e-12, av=9.37, fav=3.10e9, f0=1e9,
               a0=2.945, fhp=17.25e6, na1=21.09, na2=-0.9603, da1=7.654, da2=2.087, nb1=-0.02753,
               nb2=-0.000814, db1=0.0642, db2=0.01563, nc1=0.58, nc2=2.2, dc1=0.81, dc2=2.6, c3=-185.4,
               rinf=12.24, rx=20.67, cx=0.92e-12, co=40.4e-12, rz=4.06, lz=0.954e-9, cz=68.0e-12,
               vn2=1.7e-19, in2=0.0, in2s=2.56e-23)
BOUNDED = dict(TYPICAL, av=100.0, rf=4542.6, cf=0.3468e-12, fhp=2.307e6, na1=38.63, na2=5.720, da1=12.92,
               da2=4.915, nb1=-0.1917, nb2=0.01476, db1=0.1436, db2=0.01231, vn2=1.7e-19, in2=1.23e-22,
               in2s=3.71e-23)

PORTS = """Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
sp lin 50 0.1e9 5e9
wrdata band.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc"""

NOISE = """Vsource source 0 dc 0 ac 1
Rsource source rfin 50 dtemp={offset}
Rload rfout 0 50 noisy=0
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
noise v(rfout) Vsource lin 22 0.4e9 2.5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum
.endc"""

TWO_TONE = """Vtone1 source tone2 dc 0 sin(0 {emf:.6g} 1.5e9 0)
Vtone2 tone2 0 dc 0 sin(0 {emf:.6g} 1.51e9 0)
Rsource source rfin 50
Rload rfout 0 50
.option reltol=1e-6
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 5p 300n 0 5p
wrdata twotone.dat v(source) v(rfout)
.endc"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not on PATH"
    target = tmp_path_factory.mktemp("osdi") / "ellna.osdi"
    print(f"openvaf model/ellna.va -o {target}")
    done = subprocess.run([compiler, str(REPO / "model" / "ellna.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target


def deck(folder, name, p, body, temp=27):
    path = folder / f"{name}.sp"
    path.write_text("\n".join([
        f"* Ellna model {name}",
        f".temp {temp}",
        modelfit.Parameters(**p).card(),
        "Nmodel rfin rfout 0 ellna_card",
        "Cpadin rfin 0 150f",
        "Cpadout rfout 0 150f",
        body,
        ".end",
        "",
    ]))
    return path


@pytest.mark.parametrize("name, p", [("typical", TYPICAL), ("bounded", BOUNDED)])
def test_sparameters_match_the_fit_equations(tmp_path, osdi, name, p):
    output = run_ngspice(deck(tmp_path, "band", p, PORTS.format(osdi=osdi)), tmp_path, "band.dat")
    freq, simulated = read_sparams(output)
    expected = modelfit.sparameters(p, freq)
    for row, column in ((0, 0), (1, 0), (1, 1)):
        error = np.abs(simulated[:, row, column] - expected[:, row, column])
        print(f"{name}: S{row + 1}{column + 1} differs by at most {error.max():.2e}")
        assert error.max() < 1e-4 * max(1, np.abs(expected[:, row, column]).max())
    assert np.abs(simulated[:, 0, 1]).max() < 1e-9


@pytest.mark.parametrize("temp", [-40, 85])
def test_noise_matches_the_fit_equations(tmp_path, osdi, temp):
    body = NOISE.format(osdi=osdi, offset=f"{16.85 - temp:g}")
    output = run_ngspice(deck(tmp_path, "noise", BOUNDED, body, temp), tmp_path, "noise.dat")
    data = read_wrdata(output)
    simulated = noise.nf_db(data.scale, data.vector("inoise_spectrum"))
    expected = modelfit.noise_figure_db(BOUNDED, data.scale)
    print(f"{temp} C: NF {simulated.min():.3f} to {simulated.max():.3f} dB, "
          f"worst difference {np.abs(simulated - expected).max():.4f} dB")
    assert np.abs(simulated - expected).max() < 0.02


def test_cubic_sets_the_intercept(tmp_path, osdi):
    # closed form: gate amplitude squared of 4 / (3 |c3|) at the intercept, referred to the source
    gate = abs(modelfit.gate_transfer(TYPICAL, np.array([2j * math.pi * 1.5e9]))[0])
    emf_at_intercept = math.sqrt(4 / (3 * abs(TYPICAL["c3"]))) / gate
    expected = 10 * math.log10(emf_at_intercept ** 2 / (8 * 50) / 1e-3)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-35 / 10))
    output = run_ngspice(deck(tmp_path, "twotone", TYPICAL, TWO_TONE.format(osdi=osdi, emf=emf)),
                         tmp_path, "twotone.dat")
    data = read_wrdata(output)
    result = iip3.two_tone(data.scale, data.vector("v(source)"), data.vector("v(rfout)"), 1.5e9, 1.51e9)
    print(f"model intercept {result.iip3_dbm:.3f} dBm, closed form {expected:.3f} dBm")
    assert result.iip3_dbm == pytest.approx(expected, abs=0.1)
    assert result.iip3_lower_dbm == pytest.approx(result.iip3_upper_dbm, abs=0.05)
