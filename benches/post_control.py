"""Control figures from control.dat, the table that benches/control.sp writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngdata import DataError, column, read_wrdata  # noqa: E402

CODES = list(range(8))
CONTROL_NODES = ["stage1_ctlp", "stage1_ctln", "stage2_ctlp", "stage2_ctln"]
COLUMNS = ["code", "tap", *CONTROL_NODES, "tap7", "vg1", "iref"]

# below this the reference has not started, and every node sits at 0 V
IREF_MIN = 1e-6


def load(path):
    table = read_wrdata(path)
    columns = {}
    for name in COLUMNS:
        values = column(table, name, path)
        if any(isinstance(value, complex) for value in values):
            raise DataError(f"{path}: column {name} is complex")
        columns[name] = values

    codes = columns["code"]
    if sorted(codes) != CODES:
        listed = " ".join(f"{code:g}" for code in codes)
        raise DataError(f"{path}: codes must be 0 to 7 once each, found {listed}")
    return columns


def figures(columns, path=""):
    low = min(columns["iref"])
    if low < IREF_MIN:
        raise DataError(f"{path}: reference current {low:.3g} A is below {IREF_MIN:g} A, the reference is off")

    rows = range(len(columns["code"]))
    error = max(abs(columns[node][row] - columns["tap"][row]) for node in CONTROL_NODES for row in rows)
    offsets = [columns["tap7"][row] - columns["vg1"][row] for row in rows]
    worst = max(offsets, key=abs)
    return {
        "vctrl_error_mv": 1e3 * error,
        "iref_ua": 1e6 * low,
        "tap7_vg_mv": 1e3 * worst,
    }


def main(argv):
    if len(argv) > 2:
        print("usage: post_control.py [control.dat]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "control.dat")

    try:
        results = figures(load(path), path)
    except DataError as error:
        print(f"post_control: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
