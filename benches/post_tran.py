import os

import rfmeasure as rf

SETUP_KEYS = ("tone_hz", "window_start_s", "window_stop_s", "kick_dd_s", "kick_cc_s", "decay_after_s")


def main(argv):
    folder = rf.run_folder(argv)
    setup = rf.read_setup(os.path.join(folder, "tran_setup.txt"), SETUP_KEYS)
    wave = rf.load_wave(os.path.join(folder, "tran.dat"), ("vs", "vout", "vmid_dd", "vmid_cc"))
    time = wave["time"]

    gain = rf.tone_gain_db(time, wave["vs"], wave["vout"],
                           setup["tone_hz"], setup["window_start_s"], setup["window_stop_s"])
    decay_dd = rf.kick_decay_db(time, wave["vmid_dd"], setup["kick_dd_s"], setup["decay_after_s"])
    decay_cc = rf.kick_decay_db(time, wave["vmid_cc"], setup["kick_cc_s"], setup["decay_after_s"])
    return [("gain_db", gain), ("decay_dd_db", decay_dd), ("decay_cc_db", decay_cc)]


if __name__ == "__main__":
    rf.run(main)
