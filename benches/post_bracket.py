import math
import os

import numpy as np

import rfmeasure as rf

COLUMNS = ("code", "stage", "side", "frequency", "igp_re", "igp_im", "ign_re", "ign_im")
DRAIN_COLUMNS = ("code", "stage", "side", "supply_v", "drain_v")
CODES = tuple(range(8))
STAGES = (1, 2)

# side 1 drives dp and side -1 drives dn
SIDES = (1, -1)


def member(value, allowed, name, path):
    if value not in allowed:
        raise rf.MeasureError(f"{path}: {name} {value:g} is none of {', '.join(map(str, allowed))}")
    return int(value)


def row_keys(arrays, path):
    """Return the (code, stage, side) of every row, which must name every code, stage and side once."""
    keys = []
    for row in range(arrays["code"].size):
        code = member(arrays["code"][row], CODES, "code", path)
        stage = member(arrays["stage"][row], STAGES, "stage", path)
        side = member(arrays["side"][row], SIDES, "side", path)
        if (code, stage, side) in keys:
            raise rf.MeasureError(f"{path}: code {code}, stage {stage}, side {side} repeats")
        keys.append((code, stage, side))

    missing = [key for key in ((c, s, d) for c in CODES for s in STAGES for d in SIDES) if key not in keys]
    if missing:
        listed = "; ".join(f"code {c}, stage {s}, side {d}" for c, s, d in missing)
        raise rf.MeasureError(f"{path}: no row for {listed}")
    return keys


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
    for row, key in enumerate(row_keys(arrays, path)):
        code, stage, side = key
        own = arrays["igp_im"][row] / omega[row]
        opposite = arrays["ign_im"][row] / omega[row]
        cgd, cvar = (own, opposite) if side == 1 else (opposite, own)
        where = f"code {code}, stage {stage}, side {side}"
        if not cgd > 0:
            raise rf.MeasureError(f"{path}: cgd {cgd:.4g} F is not positive at {where}")
        if not cvar > 0:
            raise rf.MeasureError(f"{path}: varactor {cvar:.4g} F is not positive at {where}")
        found[key] = (cgd, cvar)
    return found


def drain_voltages(path):
    """Return {(code, stage, side): volts} at which the driven drain was held.

    The windings carry the drain current from the supply, so a drain at or above the supply was
    not taken from the amplifier's operating point.
    """
    arrays = rf.load_table(path, real=DRAIN_COLUMNS)
    found = {}
    for row, key in enumerate(row_keys(arrays, path)):
        drain = arrays["drain_v"][row]
        supply = arrays["supply_v"][row]
        if not 0 < drain < supply:
            code, stage, side = key
            raise rf.MeasureError(f"{path}: drain held at {drain:.6g} V, outside 0 to the supply's {supply:.6g} V, "
                                  f"at code {code}, stage {stage}, side {side}")
        found[key] = drain
    return found


def table_code(path):
    value = rf.read_setup(path, ("table_code",))["table_code"]
    return member(value, CODES, "table_code", path)


def main(argv):
    folder = rf.run_folder(argv)
    found = capacitances(os.path.join(folder, "bracket.dat"))
    drains = drain_voltages(os.path.join(folder, "bracket.dat"))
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

    # lowest drain voltage of each stage at the table code
    figures += [(f"drain{stage}_v", min(volts for (code, each, _), volts in drains.items()
                                        if code == chosen and each == stage)) for stage in STAGES]
    return figures


if __name__ == "__main__":
    rf.run(main)
