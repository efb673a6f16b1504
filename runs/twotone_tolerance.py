"""Two-tone of the amplifier at the transient tolerances of the tester and at ngspice's looser
ones, with a run at half the time step and a linear two-port for the floor of the method.

Outside CI, under signoff: signoff sim runs/twotone.toml tolerance --corner ss_1v62_m40
Each case is one ngspice run on one thread; --jobs runs that many at once.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ellna import iip3, tester  # noqa: E402
from ellna.reader import MeasurementError, read_wrdata  # noqa: E402

# the tolerance that the tester used before, with ngspice's defaults for vntol and abstol
LOOSE = "reltol=1e-5"
HELD = tester.TWO_TONE_OPTIONS
POWERS = (-45.0, -40.0, -35.0)
FLOOR_DBM = -40.0

# A linear two-port of about the amplifier's gain, with a reactive input and a resonant output:
# no device, so every product it shows is the method's own.
LINEAR = """Rin rfin 0 55
Cin rfin 0 0.8p
E1 x 0 rfin 0 9.0
Rx x y 25
Ly y rfout 3n
Cy rfout 0 0.4p
Cpadout rfout 0 150f"""


def linear_floor(run, options, tag):
    """IM3 amplitudes of the linear two-port relative to its tones, in dBc, at FLOOR_DBM a tone."""
    emf = tester.emf_for(FLOOR_DBM)
    f1, f2 = tester.TWO_TONE_HZ
    window = 1 / abs(f2 - f1)
    name = f"floor{tag}_m{abs(FLOOR_DBM):.0f}"
    deck = Path(run["dir"]) / f"{name}.sp"
    deck.write_text("\n".join([
        "Linear two-port under two tones",
        LINEAR,
        f"Vtone1 source tone2 dc 0 sin(0 {emf:.6g} {f1:g} 0)",
        f"Vtone2 tone2 0 dc 0 sin(0 {emf:.6g} {f2:g} 0)",
        "Rsource source rfin 50",
        "Rload rfout 0 50",
        f".option {options}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {tester.TWO_TONE_STEP:g} {tester.TWO_TONE_LEAD + 2 * window:.6g} 0 {tester.TWO_TONE_STEP:g}",
        f"wrdata {name}.dat v(source) v(rfout)",
        ".endc",
        ".end",
        "",
    ]))
    tester.run_deck(run, deck, name)
    data = read_wrdata(Path(run["dir"]) / f"{name}.dat")
    t, out = data.scale, data.vector("v(rfout)")
    stop = t[-1]
    amplitudes, _ = iip3.amplitudes(t, out, iip3.fit_frequencies(f1, f2, window), stop - window, stop)
    tones = min(amplitudes[0], amplitudes[1])
    if not tones > 0:
        raise MeasurementError(f"{name}: no tones at the output")
    return {f"floor{tag}_im3_lower_dbc": iip3.dbm(amplitudes[2], 1) - iip3.dbm(tones, 1),
            f"floor{tag}_im3_upper_dbc": iip3.dbm(amplitudes[3], 1) - iip3.dbm(tones, 1)}


def amplifier(run, code, pin_dbm, options, tag, step):
    result = tester.two_tone(run, code, pin_dbm, options=options, tag=tag, step=step)
    return {f"{tag.strip('_')}_{name}": value for name, value in tester.level_figures(result, pin_dbm).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runs/twotone_tolerance.py", description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, 1 to 8")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        parser.error("--jobs must be 1 to 8")
    try:
        run = tester.environment()
        code, _ = tester.pick_code(run, tester.start(run))
        cases = [(amplifier, (run, code, pin, HELD, "_held", tester.TWO_TONE_STEP)) for pin in POWERS]
        cases += [(amplifier, (run, code, pin, LOOSE, "_loose", tester.TWO_TONE_STEP)) for pin in POWERS]
        cases += [(amplifier, (run, code, FLOOR_DBM, HELD, "_halfstep", tester.TWO_TONE_STEP / 2))]
        cases += [(linear_floor, (run, HELD, "_held")), (linear_floor, (run, LOOSE, "_loose"))]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = [pool.submit(function, *arguments) for function, arguments in cases]
            figures = {"code": code}
            for result in results:
                figures |= result.result()
    except (tester.TesterError, MeasurementError) as error:
        tester.log(f"tolerance: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
