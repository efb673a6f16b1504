"""Ellna model bench"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

from ellna import iip3, modelfit, noise, sparams, tester
from ellna.reader import read_wrdata
from ellna.tester import TesterError, log

ROOT = tester.ROOT
SOURCE = ROOT / "model" / "ellna.va"

# The cubic term is fitted to the transistors' two-tone of the design review (1.500 and 1.520 GHz)
# at the power where its IM3 slope is 3, and the model's own intercept is read at 1.500 and
# 1.510 GHz at the same power.
BLOCK_DBM = tester.TWO_TONE_READ_DBM
MODEL_HZ = (1.500e9, 1.510e9)
MODEL_DBM = tester.TWO_TONE_READ_DBM
MODEL_STEP = 5e-12
MODEL_WINDOWS = 3
# The cubic alone folds over past about -20 dBm a tone, so the sweep stops there.
SWEEP_DBM = tuple(range(-50, -19, 5))


def build(run):
    """Compile the model into the run folder."""
    target = Path(run["dir"]) / "ellna.osdi"
    log(f"model: {run['corner']}: openvaf {SOURCE.name}")
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise TesterError("openvaf is not installed") from None
    (Path(run["dir"]) / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise TesterError("openvaf failed on model/ellna.va, see openvaf.log")
    return target


def simulate_model(run, osdi, card, name, title, body):
    """Run a deck of the model alone in the fixture's ports and pads."""
    path = Path(run["dir"]) / f"{name}.sp"
    path.write_text("\n".join([
        title,
        f".temp {run['temp']}",
        card,
        "Nmodel rfin rfout 0 ellna_card",
        "Cpadin rfin 0 150f",
        "Cpadout rfout 0 150f",
        body.replace(".control\n", f".control\npre_osdi {osdi}\nset wr_singlescale\nset wr_vecnames\n", 1),
        ".end",
        "",
    ]))
    return tester.run_deck(run, path, name)


def model_band(run, osdi, card):
    body = """Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 99 0.1e9 5e9
wrdata model_band.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc"""
    simulate_model(run, osdi, card, "model_band", "Ellna model S-parameters", body)
    return sparams.read_sparams(Path(run["dir"]) / "model_band.dat")


def model_noise(run, osdi, card):
    source_offset = tester.source_dtemp(run)
    body = f"""Vsource source 0 dc 0 ac 1
Rsource source rfin 50 dtemp={source_offset:g}
Rload rfout 0 50 noisy=0
.control
noise v(rfout) Vsource lin 43 0.4e9 2.5e9 1
setplot noise1
wrdata model_noise.dat inoise_spectrum
.endc"""
    simulate_model(run, osdi, card, "model_noise", "Ellna model noise", body)
    data = read_wrdata(Path(run["dir"]) / "model_noise.dat")
    return noise.band_figures(data.scale, data.vector("inoise_spectrum"))


def model_two_tone(run, osdi, card, pin_dbm, tones=MODEL_HZ):
    emf = tester.emf_for(pin_dbm)
    f1, f2 = tones
    stop = MODEL_WINDOWS / abs(f2 - f1)
    name = f"model_twotone_{int(abs(f2 - f1) / 1e6)}mhz_m{abs(pin_dbm):.0f}"
    body = f"""Vtone1 source tone2 dc 0 sin(0 {emf:.6g} {f1:g} 0)
Vtone2 tone2 0 dc 0 sin(0 {emf:.6g} {f2:g} 0)
Rsource source rfin 50
Rload rfout 0 50
.option {tester.TWO_TONE_OPTIONS}
.control
tran {MODEL_STEP:g} {stop:.6g} 0 {MODEL_STEP:g}
wrdata {name}.dat v(source) v(rfout)
.endc"""
    simulate_model(run, osdi, card, name, f"Ellna model two-tone at {pin_dbm:g} dBm a tone", body)
    data = read_wrdata(Path(run["dir"]) / f"{name}.dat")
    return iip3.two_tone(data.scale, data.vector("v(source)"), data.vector("v(rfout)"), f1, f2)


def power_sweep(run, osdi, card):
    """Model tones and IM3 against power at the transistor tone plan, for the datasheet."""
    path = Path(run["dir"]) / "model_sweep.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "pout_dbm", "im3_dbm", "iip3_dbm"])
        for pin_dbm in SWEEP_DBM:
            result = model_two_tone(run, osdi, card, pin_dbm, tester.TWO_TONE_HZ)
            pout = result.pin_dbm + result.gain_db
            worse = max(result.im3_lower_dbc, result.im3_upper_dbc)
            writer.writerow([f"{result.pin_dbm:.4f}", f"{pout:.4f}", f"{pout + worse:.4f}", f"{result.iip3_dbm:.4f}"])
    return path


def run_model(run):
    # block runs on transistors at the picked code
    state = tester.start(run)
    code, readings = tester.pick_code(run, state)
    band = tester.band(run, code, state)
    block_noise = tester.noise_figure(run, code, state)
    block = tester.two_tone(run, code, BLOCK_DBM)

    # fit, build and write the card
    folder = Path(run["dir"])
    fit = modelfit.fit_records(folder / "band.dat", folder / "noise.dat",
                               folder / f"twotone_m{abs(BLOCK_DBM):.0f}.dat", *tester.TWO_TONE_HZ)
    card = fit.parameters.card()
    (folder / "ellna.card").write_text(card + "\n")
    log(f"model: {run['corner']}: {card}")
    osdi = build(run)

    # the model against the transistors
    model_freq, model_s = model_band(run, osdi, card)
    model_figures = sparams.band_figures(model_freq, model_s)
    model_nf = model_noise(run, osdi, card)
    model = model_two_tone(run, osdi, card, MODEL_DBM)
    power_sweep(run, osdi, card)

    transistor_s21 = readings[code]
    figures = {
        "code": code,
        "s21_error_db": abs(model_figures["s21_1g5_db"] - transistor_s21),
        "iip3_dbm": model.iip3_dbm,
        "oip3_dbm": model.oip3_dbm,
        "model_s21_1g5_db": model_figures["s21_1g5_db"],
        "transistor_s21_1g5_db": transistor_s21,
        "model_s11_max_db": model_figures["s11_max_db"],
        "transistor_s11_max_db": band["s11_max_db"],
        "model_s21_min_db": model_figures["s21_min_db"],
        "transistor_s21_min_db": band["s21_min_db"],
        "model_nf_1g5_db": model_nf["nf_1g5_db"],
        "transistor_nf_1g5_db": block_noise["nf_1g5_db"],
        "transistor_iip3_dbm": block.iip3_dbm,
        "fit_s11_misfit": fit.s11_misfit,
        "fit_s22_misfit": fit.s22_misfit,
        "fit_s21_misfit_db": fit.s21_misfit_db,
        "fit_nf_misfit_db": fit.nf_misfit_db,
        "cubic_phase_deg": fit.cubic_phase_deg,
    }
    p = fit.parameters
    figures |= {
        "rin_ohm": modelfit.input_resistance(vars(p)),
        "a0": p.a0,
        "c3_per_v2": p.c3,
        "vn_nv_rthz": p.vn2 ** 0.5 * 1e9,
        "in_pa_rthz": p.in2 ** 0.5 * 1e12,
        "in_rising_pa_rthz": p.in2s ** 0.5 * 1e12,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.model",
                                     description="Fit, build and check the Ellna model at one corner under signoff.")
    parser.parse_args(argv)
    return tester.run_procedure(run_model, "model")


if __name__ == "__main__":
    sys.exit(main())
