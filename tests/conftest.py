"""Shared test helpers"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

# Keep numpy to one thread, since the machine's cores are shared with simulations.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


def run_ngspice(deck, workdir, output):
    """Run a deck in batch mode from workdir and return the path of its output.

    The run fails the test when ngspice is missing, exits non-zero or does
    not write the expected file.
    """
    workdir = Path(workdir)
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"ngspice {Path(deck).name}")
    result = subprocess.run([executable, "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True, timeout=300,
                            env=environment)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{log[-2000:]}"
    path = workdir / output
    assert path.is_file(), f"ngspice did not write {output}:\n{log[-2000:]}"
    return path


def run_cli(module, *args):
    """Run python -m module with args from the repository root."""
    command = [sys.executable, "-m", module, *map(str, args)]
    print(" ".join(command[1:]))
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result


def parse_figures(stdout):
    """Map 'name = value' lines to floats."""
    figures = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    return figures


def write_wrdata(path, scale_name, scale, vectors):
    """Write a file in the wrdata layout, complex vectors as two columns."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    lines = [" ".join(f"{name:<15}" for name in header)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def ngspice(tmp_path):
    def run(deck, output):
        return run_ngspice(deck, tmp_path, output)
    return run
