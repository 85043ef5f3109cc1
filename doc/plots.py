"""Draw the datasheet's curves from the run folders of a signoff run.

Usage: python3 doc/plots.py RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER is a signoff
spec folder such as build/signoff/unavar/spec. The PNG files in doc/img are made by it.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import rfmeasure as rf


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def sparam_figure(spec, out):
    corners = (
        ("tt", "tt, 1.2 V, 27 C"),
        ("ss_cold_temp_125_vdd_1.08", "ss, 1.08 V, 125 C"),
        ("ss_cold_temp_-40_vdd_1.32", "ss, 1.32 V, -40 C"),
    )
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.4))
    for folder, label in corners:
        frequency, s = rf.load_sparam(os.path.join(spec, "sparam", folder, "sparam_main.dat"))
        sdd = rf.mixed_mode(s)[0]
        ghz = np.asarray(frequency) / 1e9
        gain.plot(ghz, db(sdd[:, 1, 0]), label=label)
        match.plot(ghz, db(sdd[:, 0, 0]), label=label)
    for axes, title in ((gain, "differential S21 (dB)"), (match, "differential S11 (dB)")):
        axes.set_xlim(10, 40)
        axes.axvline(24.125, color="grey", linewidth=0.6)
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(title, fontsize=10)
        axes.grid(alpha=0.3)
    gain.set_ylim(-15, 25)
    match.set_ylim(-30, 0)
    gain.legend(fontsize=8)
    match.axhline(-7, color="red", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sparam_corners.png"), dpi=90)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    spec, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    sparam_figure(spec, out)


if __name__ == "__main__":
    main(sys.argv)
