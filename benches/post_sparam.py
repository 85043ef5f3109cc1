import os

import numpy as np

import rfmeasure as rf


def band_figures(frequency, sdd, path=""):
    """S21 and S12 at the centre, worst S11 and S22 over the band, of the differential mode."""
    centre = rf.grid_index(frequency, rf.CENTRE_HZ, path)
    for edge in rf.BAND_HZ:
        rf.grid_index(frequency, edge, path)
    band = rf.within(frequency, *rf.BAND_HZ)
    return [
        ("s21_db", rf.db20(sdd[centre, 1, 0])),
        ("s12_db", rf.db20(sdd[centre, 0, 1])),
        ("s11_db", rf.db20(np.abs(sdd[band, 0, 0]).max())),
        ("s22_db", rf.db20(np.abs(sdd[band, 1, 1]).max())),
    ]


def main(argv):
    folder = rf.run_folder(argv)
    main_path = os.path.join(folder, "sparam_main.dat")
    fine_path = os.path.join(folder, "sparam_fine.dat")
    frequency, s = rf.load_sparam(main_path)
    fine_frequency, fine_s = rf.load_sparam(fine_path)
    drives = [rf.load_drive(os.path.join(folder, name)) for name in ("drive_main.dat", "drive_fine.dat")]

    # grid points
    centre = rf.grid_index(frequency, rf.CENTRE_HZ, main_path)
    rf.require_span(frequency, *rf.STABILITY_HZ, main_path)
    in_range = rf.within(frequency, *rf.STABILITY_HZ)
    fine_in_range = rf.within(fine_frequency, *rf.STABILITY_HZ)

    sdd, sdc, _, scc = rf.mixed_mode(s)
    fine_sdd, _, _, fine_scc = rf.mixed_mode(fine_s)

    # stability over 1 to 60 GHz, fine points in that range included
    figures = {}
    for mode, main_two_port, fine_two_port in (("dd", sdd, fine_sdd), ("cc", scc, fine_scc)):
        k, delta = rf.rollett(main_two_port)
        k_fine, delta_fine = rf.rollett(fine_two_port)
        figures[f"k_{mode}"] = min(k[in_range].min(), k_fine[fine_in_range].min(initial=np.inf))
        figures[f"delta_{mode}"] = max(delta[in_range].max(), delta_fine[fine_in_range].max(initial=0.0))
        figures[f"k_{mode}_fine"] = k_fine.min()
        figures[f"delta_{mode}_fine"] = delta_fine.max()

    # driving-point resonances
    crossings = 0
    flags = 0
    apart = 0
    least_real = None
    for drive_frequency, impedances in drives:
        for name, impedance in impedances.items():
            _, real = rf.reactance_crossings(drive_frequency, impedance)
            if name in rf.APART:
                apart += int(np.count_nonzero(real < 0))
                continue
            crossings += real.size
            flags += int(np.count_nonzero(real < 0))
            if real.size:
                least = float(real.min())
                least_real = least if least_real is None else min(least_real, least)

    result = band_figures(frequency, sdd, main_path)
    for name in ("k_dd", "delta_dd", "k_cc", "delta_cc", "k_dd_fine", "delta_dd_fine", "k_cc_fine", "delta_cc_fine"):
        result.append((name, figures[name]))
    result.append(("s21_dc_db", rf.db20(sdc[centre, 1, 0])))
    result.append(("drive_crossings", crossings))
    result.append(("drive_flags", flags))
    result.append(("tap_pair_flags", apart))

    # with no reactance zero anywhere there is no resistance to report, so the figure is left out
    if least_real is not None:
        result.append(("drive_min_real_ohm", least_real))
    return result


if __name__ == "__main__":
    rf.run(main)
