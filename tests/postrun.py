"""Runs a bench's post script the way signoff does, for the tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"


def run_post(script, folder=None, arguments=(), timeout=120):
    """Run benches/SCRIPT with SIGNOFF_DIR set to folder (unset when None); return the result and its figures."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(BENCHES / script), *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done, figures


def expect_pass(script, folder):
    done, figures = run_post(script, folder)
    assert done.returncode == 0, done.stderr
    for value in figures.values():
        assert math.isfinite(value)
    return figures


def expect_fail(script, folder):
    done, _ = run_post(script, folder)
    assert done.returncode != 0
    assert done.stderr.strip()
    assert " = " not in done.stdout


def corrupt_table(path, how, name):
    """Break a wrdata table: remove it, rename column name, or garble its value in the third data row."""
    if how == "missing file":
        os.remove(path)
        return
    lines = Path(path).read_text().splitlines()
    header = lines[0].split()
    if how == "missing column":
        lines[0] = " " + " ".join(field + "_x" if field == name else field for field in header)
    else:
        row = lines[3].split()
        row[header.index(name)] = {"garbled number": "8.1e-0q", "nan": "nan"}[how]
        lines[3] = " " + " ".join(row)
    Path(path).write_text("\n".join(lines) + "\n")
