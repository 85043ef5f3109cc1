import os

import rfmeasure as rf

SETUP_KEYS = ("vg1_final_v", "ramp_end_s", "band", "iref_fast_ua")


def main(argv):
    folder = rf.run_folder(argv)
    setup = rf.read_setup(os.path.join(folder, "bias_setup.txt"), SETUP_KEYS)
    wave = rf.load_wave(os.path.join(folder, "bias_vg1.dat"), ("vg1",))

    settled = rf.settling_time(wave["time"], wave["vg1"], setup["vg1_final_v"], setup["band"])
    settle_ns = (settled - setup["ramp_end_s"]) * 1e9
    if settle_ns < 0:
        raise rf.MeasureError(f"vg1 settles {-settle_ns:.6g} ns before the end of the ramp")

    return [("vg_settle_ns", settle_ns), ("iref_ua", setup["iref_fast_ua"])]


if __name__ == "__main__":
    rf.run(main)
