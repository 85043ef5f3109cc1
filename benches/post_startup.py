import os

import rfmeasure as rf

SETUP_KEYS = ("window_start_s", "window_stop_s", "pdc_avg_mw", "iref_fast_ua", "iref_slow_ua")

# ngspice's own average must agree within this fraction
AGREEMENT = 1e-3


def main(argv):
    folder = rf.run_folder(argv)
    setup = rf.read_setup(os.path.join(folder, "startup_setup.txt"), SETUP_KEYS)
    wave = rf.load_wave(os.path.join(folder, "startup_power.dat"), ("power_mw",))

    pdc = rf.time_mean(wave["time"], wave["power_mw"], setup["window_start_s"], setup["window_stop_s"])
    reference = setup["pdc_avg_mw"]
    if abs(pdc - reference) > AGREEMENT * abs(reference):
        raise rf.MeasureError(f"supply power {pdc:.6g} mW differs from ngspice's average {reference:.6g} mW")

    iref = min(setup["iref_fast_ua"], setup["iref_slow_ua"])
    return [("pdc_mw", pdc), ("iref_ua", iref)]


if __name__ == "__main__":
    rf.run(main)
