"""Draw the datasheet's curves from the run folders of a signoff run.

Usage: python3 doc/plots.py RUN_FOLDER OUTPUT_FOLDER [SWING_FOLDER], where RUN_FOLDER is a signoff
spec folder such as build/signoff/unavar/spec and SWING_FOLDER the spec folder of make swing
(build/swing/spec), whose p1db runs at the three process corners give the compression curves.
The PNG files in doc/img are made by it.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post_bracket
import post_p1db
import rfmeasure as rf


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-15))


def sparam_figure(spec, out):
    # each point at both bounds of the device wiring capacitance: the extracted netlist as signoff
    # simulates it (sparam bench) and the same netlist with the kit's pre-layout estimate (sparam_bound bench)
    points = (
        ("tt_temp_27_vdd_1.2", "tt, 1.2 V, 27 C"),
        ("ss_cold_temp_-40_vdd_1.08", "ss, 1.08 V, -40 C"),
    )
    bounds = (("sparam", "extracted", "-"), ("sparam_bound", "pre-layout", "--"))
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.4))
    for index, (folder, label) in enumerate(points):
        colour = f"C{index}"
        for bench, bound, style in bounds:
            frequency, s = rf.load_sparam(os.path.join(spec, bench, folder, "sparam_main.dat"))
            sdd = rf.mixed_mode(s)[0]
            ghz = np.asarray(frequency) / 1e9
            gain.plot(ghz, db(sdd[:, 1, 0]), style, color=colour, label=f"{label}, {bound}")
            match.plot(ghz, db(sdd[:, 0, 0]), style, color=colour, label=f"{label}, {bound}")
    for axes, title in ((gain, "differential S21 (dB)"), (match, "differential S11 (dB)")):
        axes.set_xlim(10, 40)
        axes.axvline(24.125, color="grey", linewidth=0.6)
        axes.set_xlabel("frequency (GHz)")
        axes.set_title(title, fontsize=10)
        axes.grid(alpha=0.3)
    gain.set_ylim(-15, 25)
    match.set_ylim(-30, 0)
    gain.legend(fontsize=7)
    gain.axhline(7, color="red", linewidth=0.6)
    match.axhline(-7, color="red", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sparam_corners.png"), dpi=90)


def noise_figure(spec, out):
    # each point on the core's schematic (noise bench, as the specification takes the noise figure)
    # and on the extracted core at both bounds of the device wiring capacitance
    corners = (("tt_temp_27_vdd_1.2", "tt, 1.2 V, 27 C"), ("ss_cold_temp_125_vdd_1.08", "ss, 1.08 V, 125 C"))
    bounds = (("noise", "schematic", "-"), ("noise_extracted", "extracted", ":"), ("noise_bound", "pre-layout", "--"))
    figure, axes = plt.subplots(figsize=(5.4, 3.6))
    for index, (folder, label) in enumerate(corners):
        for bench, bound, style in bounds:
            path = os.path.join(spec, bench, folder, "noise.dat")
            arrays = rf.load_table(path, real=("frequency", "inoise_circuit"))
            frequency = arrays["frequency"]
            inside = (frequency >= 20e9) & (frequency <= 28e9)
            nf = [rf.noise_figure_db(frequency, arrays["inoise_circuit"], target, path) for target in frequency[inside]]
            axes.plot(frequency[inside] / 1e9, nf, style, color=f"C{index}", label=f"{label}, {bound}")
    axes.axvline(24.125, color="grey", linewidth=0.6)
    axes.axhline(7.5, color="red", linewidth=0.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_title("noise figure (dB)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "nf_corners.png"), dpi=90)


def code_figure(spec, out):
    codes = range(8)
    figure, (gain, ratio) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner, label in (("tt", "tt"), ("ss_cold", "ss"), ("ff_hot", "ff")):
        s21 = []
        for code in codes:
            frequency, s = rf.load_sparam(os.path.join(spec, "trim", corner, f"code_{code}", "vdd_1.2_temp_27",
                                                       "sparam_main.dat"))
            s21.append(db(rf.mixed_mode(s)[0][rf.grid_index(frequency, rf.CENTRE_HZ, "trim"), 1, 0]))
        gain.plot(codes, s21, marker="o", label=f"{label}, 1.2 V, 27 C")
    for folder, label in (("tt_temp_27_vdd_1.2", "tt, 1.2 V, 27 C"), ("ss_cold_temp_-40_vdd_1.08", "ss, 1.08 V, -40 C"),
                          ("ff_hot_temp_125_vdd_1.32", "ff, 1.32 V, 125 C")):
        found = post_bracket.capacitances(os.path.join(spec, "bracket", folder, "bracket.dat"))
        mean = [np.mean([cvar / cgd for (row_code, _, _), (cgd, cvar) in found.items() if row_code == code])
                for code in codes]
        ratio.plot(codes, mean, marker="o", label=label)
    ratio.axhspan(0.9, 1.1, color="green", alpha=0.1)
    ratio.axhline(1.0, color="grey", linewidth=0.6)
    gain.set_title("differential S21 at 24.125 GHz (dB)", fontsize=10)
    ratio.set_title("varactor through its block over Cgd", fontsize=10)
    for axes in (gain, ratio):
        axes.set_xlabel("neutralization code")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "code_sweep.png"), dpi=90)


def compression_figure(spec, out):
    figure, axes = plt.subplots(figsize=(4.6, 3.2))
    for corner, label in (("tt", "tt, 1.2 V, 27 C"), ("ss_cold", "ss, 1.08 V, -40 C"), ("ff_hot", "ff, 1.32 V, 125 C")):
        folder = os.path.join(spec, "p1db", corner)
        if corner != "tt" and not os.path.isdir(folder):
            continue
        figures = dict(post_p1db.main(["", folder]))
        levels = sorted(int(name.rsplit("_", 1)[1]) for name in figures if name.startswith("pin_dbm_"))
        axes.plot([figures[f"pin_dbm_{level}"] for level in levels], [figures[f"gain_db_{level}"] for level in levels],
                  marker="o", label=label)
    axes.set_xlabel("available input power (dBm)")
    axes.set_title("transient gain at 24.125 GHz (dB)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "compression.png"), dpi=90)


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    spec, out = argv[1], argv[2]
    swing = argv[3] if len(argv) == 4 else spec
    os.makedirs(out, exist_ok=True)
    sparam_figure(spec, out)
    noise_figure(spec, out)
    code_figure(spec, out)
    compression_figure(swing, out)


if __name__ == "__main__":
    main(sys.argv)
