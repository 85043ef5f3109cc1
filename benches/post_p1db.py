import os
import sys

import numpy as np

import rfmeasure as rf

SETUP_KEYS = ("tone_hz", "levels", "hold_s", "segment_s", "window_s")
SIDES = (("gate1p", "drain1p"), ("gate1n", "drain1n"), ("gate2p", "drain2p"), ("gate2n", "drain2n"))


def main(argv):
    folder = rf.run_folder(argv)
    setup_path = os.path.join(folder, "p1db_setup.txt")
    setup = rf.read_setup(setup_path, SETUP_KEYS)
    levels = setup["levels"]
    if levels != int(levels) or levels < 2:
        raise rf.MeasureError(f"{setup_path}: levels must be a whole number of at least 2")
    tone = setup["tone_hz"]
    hold = setup["hold_s"]
    segment = setup["segment_s"]
    window = setup["window_s"]
    if not 0 < window < segment:
        raise rf.MeasureError(f"{setup_path}: the window must be shorter than a level and above zero")
    if hold < 0:
        raise rf.MeasureError(f"{setup_path}: the first level's extra hold is negative")

    # gain over the end of each level, the first held longer
    path = os.path.join(folder, "p1db.dat")
    wave = rf.load_wave(path, ("vs", "vout") + tuple(name for side in SIDES for name in side))
    input_dbm = []
    gain_db = []
    drain_peak = []
    drain_gate_peak = []
    for level in range(int(levels)):
        stop = hold + (level + 1) * segment
        start = stop - window
        drive = abs(rf.tone_phasor(wave["time"], wave["vs"], tone, start, stop))
        if drive == 0:
            raise rf.MeasureError(f"{path}: the source carries no tone at level {level}")
        input_dbm.append(float(rf.available_power_dbm(drive)))
        gain_db.append(rf.tone_gain_db(wave["time"], wave["vs"], wave["vout"], tone, start, stop))
        drain_peak.append(max(rf.window(wave["time"], wave[drain], start, stop)[1].max() for _, drain in SIDES))
        drain_gate_peak.append(max((rf.window(wave["time"], wave[drain], start, stop)[1]
                                    - rf.window(wave["time"], wave[gate], start, stop)[1]).max()
                                   for gate, drain in SIDES))

    point = rf.compression_point(input_dbm, gain_db)
    result = []
    for level, (power, gain) in enumerate(zip(input_dbm, gain_db)):
        result.append((f"pin_dbm_{level}", power))
        result.append((f"gain_db_{level}", gain))
        result.append((f"drain_peak_v_{level}", drain_peak[level]))
    result.append(("gain_ss_db", gain_db[0]))

    # a sweep that never compresses by 1 dB gives only a lower bound, under its own name
    if point is None:
        print(f"{os.path.basename(sys.argv[0])}: the gain never falls 1 dB, "
              f"so only a lower bound is printed", file=sys.stderr)
        result.append(("ip1db_above_dbm", input_dbm[-1]))
    else:
        result.append(("ip1db_dbm", point))

        # largest drain-source and drain-gate voltage of a gain transistor at the input p1db, between levels
        result.append(("drain_peak_v", float(np.interp(point, input_dbm, drain_peak))))
        result.append(("drain_gate_peak_v", float(np.interp(point, input_dbm, drain_gate_peak))))
    return result


if __name__ == "__main__":
    rf.run(main)
