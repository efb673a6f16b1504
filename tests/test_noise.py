"""Noise figure tests"""

import math

import numpy as np
import pytest

from conftest import CASES, REPO, parse_figures, run_cli, run_ngspice, write_wrdata
from ellna.noise import band_figures, device_densities, nf_db, shares, stage1_groups
from ellna.reader import MeasurementError, read_wrdata

PAD_LOSS = 10 ** (6 / 10)


def pad_nf_db(celsius):
    """F = 1 + (L - 1) T / 290 for a matched pad at physical temperature T."""
    kelvin = celsius + 273.15
    return 10 * math.log10(1 + (PAD_LOSS - 1) * kelvin / 290)


def run_pad(tmp_path, celsius):
    text = (CASES / "noise_pad.sp").read_text()
    text = text.replace("@TEMP@", f"{celsius:g}").replace("@DTEMP@", f"{16.85 - celsius:.6g}")
    workdir = tmp_path / f"pad_{celsius:g}"
    workdir.mkdir()
    deck = workdir / "noise_pad.sp"
    deck.write_text(text)
    return run_ngspice(deck, workdir, "noise_pad.txt")


@pytest.mark.parametrize("celsius", [-40.0, 16.85, 85.0])
def test_pad_temperatures(tmp_path, celsius):
    data = read_wrdata(run_pad(tmp_path, celsius))
    figures = band_figures(data.scale, data.vector("inoise_spectrum"))
    expected = pad_nf_db(celsius)
    print(f"pad at {celsius:g} C: expected {expected:.4f} dB, got {figures}")
    assert figures["nf_1g5_db"] == pytest.approx(expected, abs=0.05)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.05)


def test_pad_temperature_is_not_ignored():
    # The three expected values must be far enough apart to tell them apart.
    assert pad_nf_db(85) - pad_nf_db(16.85) > 0.5
    assert pad_nf_db(16.85) - pad_nf_db(-40) > 0.5


def test_source_resistor_alone_is_0_db():
    freq = np.linspace(0.3e9, 2.7e9, 5)
    inoise = np.full(freq.size, math.sqrt(4 * 1.380649e-23 * 290 * 50))
    np.testing.assert_allclose(nf_db(freq, inoise), 0.0, atol=1e-9)
    np.testing.assert_allclose(nf_db(freq, inoise * math.sqrt(2), rs=50), 10 * math.log10(2))
    np.testing.assert_allclose(nf_db(freq, inoise, rs=25), 10 * math.log10(2))


def test_band_max_and_interpolation():
    freq = np.array([0.3e9, 1.0e9, 2.0e9, 2.6e9, 3.0e9])
    nf = np.array([9.0, 2.0, 3.0, 5.0, 20.0])
    inoise = np.sqrt(10 ** (nf / 10) * 4 * 1.380649e-23 * 290 * 50)
    figures = band_figures(freq, inoise)
    print(f"synthetic: {figures}")
    assert figures["nf_1g5_db"] == pytest.approx(2.5, abs=1e-9)
    # the 0.4 GHz edge lies 1/7 of the way from 9 dB to 2 dB
    assert figures["nf_max_db"] == pytest.approx(8.0, abs=1e-9)


def test_bad_inputs_raise():
    freq = np.linspace(0.3e9, 2.7e9, 5)
    with pytest.raises(MeasurementError):
        nf_db(freq, np.zeros(5))
    with pytest.raises(MeasurementError):
        nf_db(freq, np.full(5, 1e-9), rs=0)
    with pytest.raises(MeasurementError, match="does not cover"):
        band_figures(np.linspace(0.5e9, 2.7e9, 5), np.full(5, 1e-9))


def test_cli(tmp_path):
    path = run_pad(tmp_path, 85.0)
    result = run_cli("ellna.noise", path, "--rs", "50")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == ["nf_max_db", "nf_1g5_db"]
    assert figures["nf_1g5_db"] == pytest.approx(pad_nf_db(85.0), abs=0.05)


@pytest.mark.parametrize("name", ["does_not_exist.txt", "garbled_noise.txt", "empty.txt",
                                  "unequal_sp.sp"])
def test_cli_bad_input(name):
    result = run_cli("ellna.noise", CASES / name)
    assert result.returncode != 0
    assert "nf_" not in result.stdout


def test_noise_shares_by_group(tmp_path):
    freq = np.array([1.0e9, 1.5e9, 2.0e9])
    total = np.full(3, 4e-9)
    m1 = np.full(3, 2e-9)
    m3 = np.full(3, np.sqrt(8) * 1e-9)
    vectors = {
        "onoise_spectrum": total,
        "onoise.m.xdut.xcore.xlna2.xm3.msky130_fd_pr__nfet_01v8": m3,
        "onoise.m.xdut.xcore.xlna1.xm1.msky130_fd_pr__nfet_01v8": m1,
        "onoise.m.xdut.xcore.xlna1.xm1.msky130_fd_pr__nfet_01v8.id": m1,
        "onoise_r.xdut.xcore.xlna1.xrf.rbody_thermal": m1,
    }
    print("shares of 25% and 50% with parts that must not count")
    data = read_wrdata(write_wrdata(tmp_path / "parts.txt", "frequency", freq, vectors))
    parts = shares(data.scale, data.vector("onoise_spectrum"), device_densities(data), 1.5e9)
    assert parts["m1"] == pytest.approx(25.0)
    assert parts["stage2"] == pytest.approx(50.0)
    assert parts["rf"] == 0 and parts["other"] == 0

    # a run without pts_per_summary has no device vectors
    bare = read_wrdata(write_wrdata(tmp_path / "bare.txt", "frequency", freq, {"onoise_spectrum": total}))
    with pytest.raises(MeasurementError):
        device_densities(bare)


def test_stage1_groups_from_extracted_names():
    print("grouping the input stage of an extracted-style netlist by its nets")
    groups = stage1_groups(CASES / "extracted_bleed_lna1.spice")
    assert groups["m1"] == ("xdut.xcore.xlna1.x1.", "xdut.xcore.xlna1.x7.")
    assert groups["rl1"] == ("xdut.xcore.xlna1.x34.", "xdut.xcore.xlna1.x58.")
    assert groups["bleed"] == ("xdut.xcore.xlna1.x61.", "xdut.xcore.xlna1.x62.", "xdut.xcore.xlna1.x80.", "xdut.xcore.xlna1.x81.")
    assert groups["rf"] == ("xdut.xcore.xlna1.x177.",)
    assert list(groups)[:5] == ["m1", "rf", "rl1", "bleed", "stage1_other"]

    # the replica, the loop amplifier, its pull-up and Rg1 stay in the rest of stage 1
    freq = np.array([1.0e9, 2.0e9])
    densities = {"xdut.xcore.xlna1.x12.msky130_fd_pr__nfet_01v8": np.full(2, 1e-9),
                 "xdut.xcore.xlna1.x85.msky130_fd_pr__pfet_01v8": np.full(2, 1e-9),
                 "xdut.xcore.xlna1.x91.msky130_fd_pr__pfet_01v8": np.full(2, 1e-9),
                 "xdut.xcore.xlna1.x80.msky130_fd_pr__pfet_01v8": np.full(2, 1e-9),
                 "xdut.xcore.xlna1.x62.rbody": np.full(2, np.sqrt(2) * 1e-9),
                 "xdut.xcore.xlna1.x1.msky130_fd_pr__nfet_01v8": np.full(2, 1e-9),
                 "xdut.xcore.xlna1.x234.x0.rbody": np.full(2, 1e-9)}
    parts = shares(freq, np.full(2, 3e-9), densities, 1.5e9, groups)
    print(parts)
    assert parts["m1"] == pytest.approx(100 / 9)
    assert parts["bleed"] == pytest.approx(300 / 9)
    assert parts["stage1_other"] == pytest.approx(400 / 9)


def test_stage1_groups_from_schematic():
    for path in (CASES / "schematic_bleed_lna1.spice", REPO / "spice" / "ellna_lna1.spice"):
        groups = stage1_groups(path)
        print(f"{path.name}: bleed {groups['bleed']}")
        assert groups["m1"] == ("xdut.xcore.xlna1.xm1.",)
        assert groups["rf"] == ("xdut.xcore.xlna1.xrf.",)
        assert groups["rl1"] == ("xdut.xcore.xlna1.xrl1.",)
        assert groups["bleed"] == ("xdut.xcore.xlna1.xrdeg.", "xdut.xcore.xlna1.xmb.")


# extracted_lna1.spice holds the earlier resistor bleed from S2 to VDD, which is no longer the bleed
@pytest.mark.parametrize("name, message", [("no_bleed_lna1.spice", "no bleed"),
                                           ("extracted_lna1.spice", "no bleed"),
                                           ("empty.txt", "no subcircuit"),
                                           ("does_not_exist.spice", "cannot read")])
def test_stage1_groups_refuse(name, message):
    with pytest.raises(MeasurementError, match=message):
        stage1_groups(CASES / name)
