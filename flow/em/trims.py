"""Each transformer's trims, so that its lumped model meets its own field solution at 24.125 GHz.

Writes the trim lines of spice/unavar.sp (make xfmr-trims): for each transformer the scale of each winding's
inductance, of their coupling and of each winding's loss, where the model's shared constants leave it. The
field solutions are read from the committed table of make em (doc/xfmr_em.txt), the model as
tests/test_xfmr_em_solutions.py simulates it, with the solutions' ground ring and port strips.

Each pass moves every trim by the ratio of the solution's figure to the model's, over that figure's slope
against the trim on log scales (1 for an inductance and the coupling, -1 for Q, until two passes measure it),
and the trims are written once every figure agrees within TOLERANCE, or the script fails after PASSES.
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import figures
import lumped

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "spice" / "unavar.sp"
TABLE = ROOT / "doc" / "xfmr_em.txt"

CENTRE = "24.125g"
# trim, the figure it sets, and whether the figure rises (+1) or falls (-1) with the trim
TRIMS = (("trim_p", "l_p", 1), ("trim_s", "l_s", 1), ("trim_k", "k", 1),
         ("trim_r_p", "q_p", -1), ("trim_r_s", "q_s", -1))
TOLERANCE = 2e-4
PASSES = 12
DIGITS = 4


def trim_line(prefix, trims):
    return ".param " + " ".join(f"{prefix}_{name}={trims[name]:.{DIGITS}f}" for name, _, _ in TRIMS)


def replace_line(text, prefix, trims):
    pattern = re.compile(rf"^\.param {prefix}_trim_p=.*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"the netlist needs exactly one trim line of {prefix}")
    return pattern.sub(lambda _: trim_line(prefix, trims), text)


def read_trims(text, prefix):
    found = dict(re.findall(rf"\b{prefix}_(trim_\w+)=([-+0-9.eE]+)", text))
    missing = [name for name, _, _ in TRIMS if name not in found]
    if missing:
        raise ValueError(f"the netlist sets no {', '.join(prefix + '_' + name for name in missing)}")
    return {name: float(found[name]) for name, _, _ in TRIMS}


def model_figures(text, prefix, folder):
    netlist = Path(folder) / "unavar.sp"
    netlist.write_text(text)
    frequency, z = lumped.model_impedance(prefix, Path(folder) / "model", netlist=netlist)
    return figures.figures(frequency, z)


def fit(text, name, solved, folder):
    """The trims of transformer name that meet its solved figures, and the model's last figures."""
    prefix = lumped.PREFIXES[name]
    trims = read_trims(text, prefix)
    last = {}
    for _ in range(PASSES):
        found = model_figures(replace_line(text, prefix, trims), prefix, folder)
        errors = {}
        for trim, figure, _ in TRIMS:
            key = f"{figure}_{CENTRE}"
            if key not in solved or key not in found:
                raise LookupError(f"{name}: no {key} in the table or the model")
            errors[trim] = found[key] / solved[key] - 1
        if max(abs(error) for error in errors.values()) <= TOLERANCE:
            return trims, found
        for trim, figure, sign in TRIMS:
            # each figure's slope against its own trim on log scales, from the last pass where it moved
            slope = sign
            if trim in last and last[trim][0] != trims[trim]:
                moved = math.log(found[f"{figure}_{CENTRE}"] / last[trim][1]) / math.log(trims[trim] / last[trim][0])
                if moved * sign > 0.05:
                    slope = moved
            last[trim] = (trims[trim], found[f"{figure}_{CENTRE}"])
            step = math.log(solved[f"{figure}_{CENTRE}"] / found[f"{figure}_{CENTRE}"]) / slope
            trims[trim] = round(trims[trim] * math.exp(step), DIGITS)
    raise RuntimeError(f"{name}: the trims did not meet the solution within {TOLERANCE:g} in {PASSES} passes")


def main():
    parser = argparse.ArgumentParser(description="each transformer's trims from its field solution")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("names", nargs="*", default=sorted(lumped.PREFIXES), help="transformers, all by default")
    options = parser.parse_args()
    path = Path(options.netlist)
    text = path.read_text()
    table = figures.read_table(options.table)
    for name in options.names:
        if name not in lumped.PREFIXES or name not in table:
            sys.exit(f"{name}: no such transformer in the netlist and the table")
        with tempfile.TemporaryDirectory() as folder:
            trims, found = fit(text, name, table[name], folder)
        text = replace_line(text, lumped.PREFIXES[name], trims)
        print(trim_line(lumped.PREFIXES[name], trims))
    path.write_text(text)


if __name__ == "__main__":
    main()
