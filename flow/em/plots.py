import argparse
import math
from pathlib import Path

import numpy as np

import figures
import lumped

ROOT = Path(__file__).resolve().parents[2]
SHORT = {"unavar_xfmr_in": "in", "unavar_xfmr_mid": "mid", "unavar_xfmr_out": "out"}
SPAN = (1e9, 60e9)
WINDINGS = {"primary": figures.PRIMARY, "secondary": figures.SECONDARY}
COLOURS = {"primary": "tab:blue", "secondary": "tab:orange"}


def curves(frequency, z):
    """Frequency over the plotted span and each winding's differential inductance in nH and Q there."""
    frequency = np.asarray(frequency)
    inside = (frequency >= SPAN[0]) & (frequency <= SPAN[1])
    if inside.sum() < 2:
        raise ValueError(f"the sweep holds no points from {SPAN[0] / 1e9:g} to {SPAN[1] / 1e9:g} GHz")
    found = {}
    for winding, vector in WINDINGS.items():
        impedance = figures.between(np.asarray(z)[inside], vector, vector)
        found[winding] = (impedance.imag / (2 * math.pi * frequency[inside]) * 1e9, impedance.imag / impedance.real)
    return frequency[inside], found


def draw(name, solution, models, path):
    # matplotlib is loaded here, so that the curves can be tested where it is not installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 5), dpi=100)
    drawn = [(solution, "-", "solution")] + [(curve, style, source) for curve, style, source in zip(
        models, ("--", ":"), ("model, own loss", "model, Q of 12"))]
    for (frequency, found), style, source in drawn:
        for winding, (inductance, quality) in found.items():
            label = f"{winding}, {source}"
            left.plot(frequency / 1e9, inductance, style, color=COLOURS[winding], label=label)
            right.plot(frequency / 1e9, quality, style, color=COLOURS[winding], label=label)
    left.set_ylabel("differential inductance (nH)")
    right.set_ylabel("Q")
    for axes in (left, right):
        axes.set_xlabel("frequency (GHz)")
        axes.set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
        axes.grid(True, alpha=0.3)
    right.set_ylim(bottom=0)
    right.legend(fontsize="small")
    figure.suptitle(f"{name}: field solution (make em) and lumped model with both loss sets")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="inductance and Q of the field solutions beside the lumped model")
    parser.add_argument("folder", help="build/em, with each transformer's .s6p")
    parser.add_argument("images", nargs="?", default=str(ROOT / "doc" / "img"), help="folder of the images")
    parser.add_argument("--work", help="run folder of the lumped model, by default lumped under folder")
    parser.add_argument("--keep", nargs="+", default=[], choices=list(SHORT),
                        help="leave these transformers' images, where their drawings and model have not changed")
    options = parser.parse_args()

    folder = Path(options.folder)
    work = Path(options.work) if options.work else folder / "lumped"
    out = Path(options.images)
    out.mkdir(parents=True, exist_ok=True)
    for name, short in SHORT.items():
        if name in options.keep:
            continue
        frequency, scattering, reference = figures.read_touchstone(folder / f"{name}.s6p")
        solution = curves(frequency, figures.impedance(scattering, reference))
        models = [curves(*lumped.model_impedance(lumped.PREFIXES[name], work / f"{short}_loss{loss}", loss=loss))
                  for loss in (1, 0)]
        path = out / f"xfmr_em_{short}.png"
        draw(name, solution, models, path)
        print(path)


if __name__ == "__main__":
    main()
