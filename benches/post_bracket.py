import math
import os

import numpy as np

import rfmeasure as rf

COLUMNS = ("code", "stage", "side", "frequency", "igp_re", "igp_im", "ign_re", "ign_im")
CODES = tuple(range(8))
STAGES = (1, 2)

# side 1 drives dp and side -1 drives dn
SIDES = (1, -1)


def member(value, allowed, name, path):
    if value not in allowed:
        raise rf.MeasureError(f"{path}: {name} {value:g} is none of {', '.join(map(str, allowed))}")
    return int(value)


def capacitances(path):
    """Return {(code, stage, side): (cgd, cvar)} in farads, one entry for every code, stage and side.

    The driven drain reaches its own gate through cgd and the opposite gate through the
    varactor and its dc block, so the two gate currents swap roles between the sides.
    """
    arrays = rf.load_table(path, real=COLUMNS)
    frequency = arrays["frequency"]
    off = np.abs(frequency - rf.CENTRE_HZ) > rf.FREQUENCY_TOLERANCE * rf.CENTRE_HZ
    if np.any(off):
        raise rf.MeasureError(f"{path}: a row is not at {rf.CENTRE_HZ / 1e9:g} GHz")
    omega = 2.0 * math.pi * frequency

    found = {}
    for row in range(frequency.size):
        code = member(arrays["code"][row], CODES, "code", path)
        stage = member(arrays["stage"][row], STAGES, "stage", path)
        side = member(arrays["side"][row], SIDES, "side", path)
        key = (code, stage, side)
        if key in found:
            raise rf.MeasureError(f"{path}: code {code}, stage {stage}, side {side} repeats")

        own = arrays["igp_im"][row] / omega[row]
        opposite = arrays["ign_im"][row] / omega[row]
        cgd, cvar = (own, opposite) if side == 1 else (opposite, own)
        where = f"code {code}, stage {stage}, side {side}"
        if not cgd > 0:
            raise rf.MeasureError(f"{path}: cgd {cgd:.4g} F is not positive at {where}")
        if not cvar > 0:
            raise rf.MeasureError(f"{path}: varactor {cvar:.4g} F is not positive at {where}")
        found[key] = (cgd, cvar)

    missing = [key for key in ((c, s, d) for c in CODES for s in STAGES for d in SIDES) if key not in found]
    if missing:
        listed = "; ".join(f"code {c}, stage {s}, side {d}" for c, s, d in missing)
        raise rf.MeasureError(f"{path}: no row for {listed}")
    return found


def table_code(path):
    value = rf.read_setup(path, ("table_code",))["table_code"]
    return member(value, CODES, "table_code", path)


def main(argv):
    folder = rf.run_folder(argv)
    found = capacitances(os.path.join(folder, "bracket.dat"))
    chosen = table_code(os.path.join(folder, "bracket_setup.txt"))

    ratio = {key: cvar / cgd for key, (cgd, cvar) in found.items()}

    def at_code(code):
        return [value for (each, _, _), value in ratio.items() if each == code]

    # datasheet values of stage 1, the mean of both sides
    first = {key: value for key, value in found.items() if key[1] == 1}
    cgd = np.mean([cgd for cgd, _ in first.values()])
    cvar0 = np.mean([cvar for (code, _, _), (_, cvar) in first.items() if code == 0])
    cvar7 = np.mean([cvar for (code, _, _), (_, cvar) in first.items() if code == 7])

    figures = [
        ("bracket_code0", min(at_code(0))),
        ("bracket_code7", max(at_code(7))),
        ("bracket_table_min", min(at_code(chosen))),
        ("bracket_table_max", max(at_code(chosen))),
        ("table_code", chosen),
    ]
    figures += [(f"ratio_code{code}", np.mean(at_code(code))) for code in CODES]
    figures += [
        ("cgd_ff", 1e15 * cgd),
        ("cvar0_ff", 1e15 * cvar0),
        ("cvar7_ff", 1e15 * cvar7),
    ]
    return figures


if __name__ == "__main__":
    rf.run(main)
