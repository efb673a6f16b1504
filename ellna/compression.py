"""Gain compression at 1.5 GHz"""

import argparse
import sys
from pathlib import Path

import numpy as np

from ellna import sinefit, tester
from ellna.reader import MeasurementError, read_wrdata

TONE_HZ = 1.5e9
# small-signal reference first, then 2 dB steps into compression, as far as needed
POWERS_DBM = (-40.0, -30.0, -26.0, -24.0, -22.0, -20.0, -18.0, -16.0, -14.0, -12.0, -10.0)
DROP_DB = 1.0
# The tone's switch-on dies away in the coupling networks within about 25 ns, as in the
# two-tone record, and the gain is fitted over the 20 periods after it.
LEAD = 25e-9
PERIODS = 20
STEP = 10e-12
# Into compression the output holds strong harmonics (the second at 30% of the tone at -22 dBm
# at tt_1v80_27), so the fit takes them up to the seventh.
HARMONICS = 7
TRAN_RELTOL = 1e-4


def compression_point(pin_dbm, gain_db, drop_db=DROP_DB):
    """Input power at which the gain has fallen drop_db below its value at the lowest power.

    The powers must rise strictly. The first fall through the line is interpolated linearly
    between the two powers around it. Returns (input power, small-signal gain).
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or pin.size < 3:
        raise MeasurementError("compression needs at least three powers, each with one gain")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasurementError("a power or a gain is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("the powers must rise from the small-signal reference")
    small = gain[0]
    line = small - drop_db
    below = np.nonzero(gain <= line)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain never falls {drop_db:g} dB below {small:.2f} dB up to {pin[-1]:g} dBm")
    index = int(below[0])
    low, high = pin[index - 1], pin[index]
    fraction = (gain[index - 1] - line) / (gain[index - 1] - gain[index])
    return float(low + fraction * (high - low)), float(small)


def tone_run(run, state, code, pin_dbm):
    """Gain in dB of one tone at pin_dbm through the amplifier at a code, from the started bias."""
    emf = tester.emf_for(pin_dbm)
    stop = LEAD + PERIODS / TONE_HZ
    label = f"m{abs(pin_dbm):.0f}" if pin_dbm < 0 else f"p{pin_dbm:.0f}"
    name = f"tone_{label}"
    body = f"""Vsup vsup 0 {{vdd}}
Vpd pdsrc 0 0
Vsource source 0 dc 0 sin(0 {emf:.6g} {TONE_HZ:g} 0)
Rsource source rfin 50
Rload rfout 0 50
.control
save v(source) v(rfout) i(Vsup)
{tester.solve(state, code)}
option reltol={TRAN_RELTOL:g}
tran {STEP:g} {stop:.6g} 0 {STEP:g}
wrdata {name}.dat v(source) v(rfout)
.endc"""
    output = tester.simulate(run, name, f"Ellna tone at {pin_dbm:g} dBm", body, state)
    tester.check_started(output, state, 1, f"tone at {pin_dbm:g} dBm")
    data = read_wrdata(Path(run["dir"]) / f"{name}.dat")
    gain, source_fit, output_fit = sinefit.tone_gain(data.scale, data.vector("v(source)"), data.vector("v(rfout)"),
                                                     TONE_HZ, PERIODS, harmonics=HARMONICS)
    if gain is None:
        raise MeasurementError(f"tone at {pin_dbm:g} dBm: the fit leaves {100 * output_fit.residual:.1f}% "
                               "at the output, so no gain")
    tester.log(f"compression: {run['corner']}: {pin_dbm:g} dBm, gain {gain:.3f} dB")
    return gain


def run_compression(run):
    """Input and output 1 dB compression points at 1.5 GHz at the picked code, with S12 of the band."""
    state = tester.start(run)
    code, _ = tester.pick_code(run, state)
    band = tester.band(run, code, state)
    # step up until the gain has fallen through the line, since deeper tones add nothing
    gains = []
    for pin in POWERS_DBM:
        gains.append(tone_run(run, state, code, pin))
        if gains[-1] <= gains[0] - DROP_DB:
            break
    powers = POWERS_DBM[:len(gains)]
    p1db, small = compression_point(powers, gains)
    figures = {"code": code, "small_signal_gain_db": small, "p1db_in_dbm": p1db,
               "p1db_out_dbm": p1db + small - DROP_DB, "s12_1g5_db": band["s12_1g5_db"],
               "s12_max_db": band["s12_max_db"]}
    for pin, gain in zip(powers, gains):
        figures[f"gain_m{abs(pin):.0f}_db" if pin < 0 else f"gain_p{pin:.0f}_db"] = gain
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ellna.compression",
                                     description="Step a 1.5 GHz tone through compression at one corner under signoff.")
    parser.parse_args(argv)
    return tester.run_procedure(run_compression, "compression")


if __name__ == "__main__":
    sys.exit(main())
