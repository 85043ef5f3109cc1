from pathlib import Path

import numpy as np

import netlist_bench as nb
import post_sparam
import rfmeasure as rf

SPARAM_DECK = nb.ROOT / "benches" / "sparam.sp"
NETLIST_FILE = "cells_pre_layout.spice"
TABLE = "sparam_main.dat"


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


def figures(folder):
    """The sparam bench's figures, the S21 peak and the reference current of one run."""
    folder = Path(folder)
    result = post_sparam.main(["", str(folder)])
    frequency, s = rf.load_sparam(str(folder / TABLE))
    peak = peak_frequency(frequency, rf.db20(rf.mixed_mode(s)[0][:, 1, 0]))
    result.append(("s21_peak_ghz", peak / 1e9))
    result.append(("iref_ua", nb.printed_value(folder / nb.RUN_LOG, "iref_ua")))
    return result


def prepare(folder, header, netlist):
    text, _ = nb.pre_layout_netlist(nb.read(netlist))
    nb.write_run(folder, SPARAM_DECK, header, text, NETLIST_FILE)


if __name__ == "__main__":
    nb.run(lambda: nb.bench(prepare, figures))
