import os
import re
import sys
from pathlib import Path

import numpy as np

import rfmeasure as rf
import post_sparam
import trim

NETLIST_FILE = "cells_pre_layout.spice"
SWEEP_DECK = "sweep.sp"
TABLE = "sparam_main.dat"

PRE_LAYOUT = re.compile(r"\bpre_layout\s*=\s*([^\s]+)", re.IGNORECASE)


class BoundError(Exception):
    pass


# netlist

def pre_layout_netlist(text):
    """The netlist with every pre_layout=0 written as pre_layout=1, and the number of changes.

    A netlist with nothing to change is refused, and so is a pre_layout value that is neither 0
    nor 1, because that device would keep a capacitance that is not the kit's estimate.
    """
    changed = 0

    def rewrite(match):
        nonlocal changed
        try:
            value = float(match.group(1))
        except ValueError:
            raise BoundError(f"pre_layout={match.group(1)} is not a number") from None
        if value == 0:
            changed += 1
            return "pre_layout=1"
        if value != 1:
            raise BoundError(f"pre_layout={match.group(1)} is neither 0 nor 1")
        return match.group(0)

    lines = [line if line.lstrip().startswith("*") else PRE_LAYOUT.sub(rewrite, line)
             for line in text.splitlines()]
    if changed == 0:
        raise BoundError("the netlist holds no pre_layout=0 to change")
    return "\n".join(lines) + "\n", changed


# deck

def sweep_lines(lines):
    """The deck up to its first sweep's table, without the runs after it."""
    control = None
    sweep = None
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".control":
            control = index
        elif control is not None and head == "sp":
            sweep = index
        elif sweep is not None and head == "wrdata" and len(words) > 1 and words[1] == TABLE:
            return lines[:index + 1] + [".endc", ".end"]
    raise BoundError(f"the sparam deck has no sp sweep written to {TABLE} in its control section")


def header_point(text):
    """Supply and temperature that a corner's header sets, each exactly once."""
    supplies = []
    temperatures = []
    for line in text.splitlines():
        low = line.strip().lower()
        supply = re.match(r"\.param\s+vdd\s*=\s*(\S+)$", low)
        if supply:
            supplies.append(supply.group(1))
        elif low.startswith(".temp"):
            temperatures.append(low.split()[1] if len(low.split()) == 2 else "")
    if len(supplies) != 1 or len(temperatures) != 1:
        raise BoundError("the header must set vdd and .temp once each")
    try:
        return float(supplies[0]), float(temperatures[0])
    except ValueError:
        raise BoundError("the header's vdd or .temp is not a number") from None


# figures

def peak_frequency(frequency, gain_db):
    """Frequency of the largest gain, from a parabola through the highest point and its neighbours."""
    index = int(np.argmax(gain_db))
    if index == 0 or index == frequency.size - 1:
        raise rf.MeasureError(f"the S21 peak lies at the end of the sweep ({frequency[index] / 1e9:g} GHz)")
    x1, x2, x3 = frequency[index - 1:index + 2]
    y1, y2, y3 = gain_db[index - 1:index + 2]
    denominator = (x2 - x1) * (y2 - y3) - (x2 - x3) * (y2 - y1)
    if denominator == 0:
        return float(x2)
    offset = 0.5 * ((x2 - x1) ** 2 * (y2 - y3) - (x2 - x3) ** 2 * (y2 - y1)) / denominator
    return float(x2 - offset)


def figures(path):
    frequency, s = rf.load_sparam(path)
    sdd = rf.mixed_mode(s)[0]
    band = dict(post_sparam.band_figures(frequency, sdd, path))
    peak = peak_frequency(frequency, rf.db20(sdd[:, 1, 0]))
    return [("s21_db", band["s21_db"]), ("s11_db", band["s11_db"]), ("s21_peak_ghz", peak / 1e9)]


def prepare(folder, header, netlist, vdd, temperature):
    """Write the rewritten netlist, the sweep and its run deck into folder."""

    # signoff writes the row's point into the header, so the header is used as it stands
    point = header_point(header)
    if not np.allclose(point, (vdd, temperature), rtol=0, atol=1e-9):
        raise BoundError(f"the header sets vdd={point[0]:g}, temp={point[1]:g}, the run is at "
                         f"vdd={vdd:g}, temp={temperature:g}")

    text, _ = pre_layout_netlist(Path(netlist).read_text())
    (folder / NETLIST_FILE).write_text(text)
    deck = folder / SWEEP_DECK
    deck.write_text("\n".join(sweep_lines(trim.flatten(trim.SPARAM_DECK))) + "\n")
    trim.write_deck(folder, deck, header.splitlines(), str(folder / NETLIST_FILE))
    return folder


def main():
    folder = Path(trim.environment("SIGNOFF_DIR"))
    header = Path(trim.environment("SIGNOFF_HEADER")).read_text()
    prepare(folder, header, trim.environment("SIGNOFF_NETLIST"),
            float(trim.environment("SIGNOFF_VDD")), float(trim.environment("SIGNOFF_TEMP")))
    trim.simulate(folder)
    return figures(str(folder / TABLE))


if __name__ == "__main__":
    name = os.path.basename(sys.argv[0])
    try:
        lines = [rf.format_figure(figure, value) for figure, value in main()]
    except (BoundError, trim.TrimError, rf.MeasureError, rf.DataError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
