"""Touchstone file tests"""

import numpy as np
import pytest
import skrf

from conftest import run_cli, write_wrdata

FREQ = np.linspace(0.1e9, 5e9, 5)
# every entry differs, so a swapped port or a lost factor shows
S11 = 0.10 * np.exp(1j * np.linspace(0, 1, 5))
S21 = 4.00 * np.exp(-1j * np.linspace(0, 2, 5))
S12 = 0.02 * np.exp(1j * np.linspace(0, 3, 5))
S22 = -0.30 + 0.05j * np.arange(5)


def run_folder(tmp_path, log="code = 5\ntest_code = 3\nnf_max_db = 3.7\n"):
    folder = tmp_path / "tt_1v80_27"
    folder.mkdir()
    write_wrdata(folder / "band.dat", "frequency", FREQ, {"s_1_1": S11, "s_2_1": S21, "s_1_2": S12, "s_2_2": S22})
    if log is not None:
        (folder / "command.log").write_text(log)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "ellna_lna1.spice").write_text("* extracted\n")
    (netlists / "ellna_lna2.schematic.spice").write_text("* schematic\n")
    return folder, netlists


def test_band_reads_back_through_scikit_rf(tmp_path):
    folder, netlists = run_folder(tmp_path)
    target = tmp_path / "out" / "ellna_tt_1v80_27.s2p"
    result = run_cli("ellna.touchstone", folder, target, "--corner", "tt_1v80_27", "--netlists", netlists)
    assert result.returncode == 0
    network = skrf.Network(str(target))
    print(network.comments)
    np.testing.assert_allclose(network.f, FREQ)
    np.testing.assert_allclose(network.s[:, 0, 0], S11, rtol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 0], S21, rtol=1e-6)
    np.testing.assert_allclose(network.s[:, 0, 1], S12, rtol=1e-6)
    np.testing.assert_allclose(network.s[:, 1, 1], S22, rtol=1e-6)
    assert np.allclose(network.z0, 50)
    assert "trim code 5" in network.comments
    assert "ellna_lna1 extracted, ellna_lna2 schematic" in network.comments


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("nf_max_db = 3.7\n", "found 0"),
    ("code = 5\ncode = 6\n", "found 2"),
])
def test_log_without_one_code_fails(tmp_path, log, message):
    folder, netlists = run_folder(tmp_path, log)
    target = tmp_path / "ellna.s2p"
    result = run_cli("ellna.touchstone", folder, target, "--corner", "tt_1v80_27", "--netlists", netlists)
    assert result.returncode != 0 and message in result.stderr
    assert not target.exists()


def test_garbled_band_fails(tmp_path):
    folder, netlists = run_folder(tmp_path)
    (folder / "band.dat").write_text("frequency s_1_1 s_1_1\n1e9 0.1 nonsense\n")
    result = run_cli("ellna.touchstone", folder, tmp_path / "ellna.s2p", "--corner", "tt_1v80_27",
                     "--netlists", netlists)
    assert result.returncode != 0
    assert not (tmp_path / "ellna.s2p").exists()


def test_missing_netlists_and_wrong_suffix_fail(tmp_path):
    folder, netlists = run_folder(tmp_path)
    result = run_cli("ellna.touchstone", folder, tmp_path / "ellna.s2p", "--corner", "tt_1v80_27",
                     "--netlists", tmp_path / "nowhere")
    assert result.returncode != 0 and "no netlists" in result.stderr
    result = run_cli("ellna.touchstone", folder, tmp_path / "ellna.txt", "--corner", "tt_1v80_27",
                     "--netlists", netlists)
    assert result.returncode != 0 and ".s2p" in result.stderr
