import argparse
import math
import os
import sys
from pathlib import Path

import rfmeasure as rf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow" / "em"))
import figures  # noqa: E402

TABLE = ROOT / "doc" / "xfmr_em.txt"
TRANSFORMERS = {"in": "unavar_xfmr_in", "mid": "unavar_xfmr_mid", "out": "unavar_xfmr_out"}
WINDINGS = tuple(f"{stage}_{side}" for stage in TRANSFORMERS for side in ("p", "s"))


def solved_inductances(path):
    """Each winding's field-solution inductance in nH at 24.125 GHz, as flow/em/figures.py names it."""
    try:
        table = figures.read_table(path)
    except OSError as error:
        raise rf.MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise rf.MeasureError(str(error)) from None
    label = f"{rf.CENTRE_HZ / 1e9:g}g"
    solved = {}
    for winding in WINDINGS:
        stage, side = winding.split("_")
        name, figure = TRANSFORMERS[stage], f"l_{side}_{label}"
        value = table.get(name, {}).get(figure)
        if value is None:
            raise rf.MeasureError(f"{path}: no {figure} of {name}")
        if value <= 0:
            raise rf.MeasureError(f"{path}: {figure} of {name} is {value:g}, not an inductance")
        solved[winding] = value
    return solved


def main(argv):
    parser = argparse.ArgumentParser(description="the windings' inductance against their field solutions")
    parser.add_argument("folder", nargs="?", help="the run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--table", default=str(TABLE), help="the field solutions' table of figures")
    options = parser.parse_args(argv[1:])

    folder = rf.run_folder([argv[0]] + ([options.folder] if options.folder else []))
    path = os.path.join(folder, "xfmr_inductance.dat")
    arrays = rf.load_table(path, real=("frequency",), complex_=tuple(f"z_{name}" for name in WINDINGS))
    frequency = arrays["frequency"]
    rf.check_frequency(path, frequency)
    index = rf.grid_index(frequency, rf.CENTRE_HZ, path)
    omega = 2 * math.pi * frequency[index]
    solved = solved_inductances(options.table)

    result = []
    errors = []
    for winding in WINDINGS:
        inductance = arrays[f"z_{winding}"][index].imag / omega * 1e9
        if inductance <= 0:
            raise rf.MeasureError(f"{path}: winding {winding} is not inductive at {rf.CENTRE_HZ / 1e9:g} GHz")
        error = 100 * abs(inductance / solved[winding] - 1)
        result.append((f"l_{winding}_nh", inductance))
        result.append((f"l_{winding}_error_pct", error))
        errors.append(error)
    result.append(("l_error_pct", max(errors)))
    return result


if __name__ == "__main__":
    rf.run(main)
