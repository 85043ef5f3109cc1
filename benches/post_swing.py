import os

import rfmeasure as rf

SETUP_KEYS = ("tone_hz", "level_dbm", "window_start_s", "window_stop_s")
DRAINS = ("drain1p", "drain1n", "drain2p", "drain2n")

# the source must deliver the level that the setup names, within the interpolation's small low reading
LEVEL_TOLERANCE_DB = 0.1


def drain_peaks(time, wave, start, stop):
    """Largest value of each drain over [start, stop], in volts against the sources at ground."""
    return {name: float(rf.window(time, wave[name], start, stop)[1].max()) for name in DRAINS}


def main(argv):
    folder = rf.run_folder(argv)
    setup = rf.read_setup(os.path.join(folder, "swing_setup.txt"), SETUP_KEYS)
    tone = setup["tone_hz"]
    start = setup["window_start_s"]
    stop = setup["window_stop_s"]
    wave = rf.load_wave(os.path.join(folder, "swing.dat"), ("vs", "vout") + DRAINS)
    time = wave["time"]

    drive = abs(rf.tone_phasor(time, wave["vs"], tone, start, stop))
    if drive == 0:
        raise rf.MeasureError("the source carries no tone")
    level = float(rf.available_power_dbm(drive))
    if abs(level - setup["level_dbm"]) > LEVEL_TOLERANCE_DB:
        raise rf.MeasureError(f"the source delivers {level:.3f} dBm, not the {setup['level_dbm']:g} dBm of the setup")
    gain = rf.tone_gain_db(time, wave["vs"], wave["vout"], tone, start, stop)

    peaks = drain_peaks(time, wave, start, stop)
    return [
        ("pin_dbm", level),
        ("gain_db", gain),
        ("drain1_peak_v", max(peaks["drain1p"], peaks["drain1n"])),
        ("drain2_peak_v", max(peaks["drain2p"], peaks["drain2n"])),
        ("drain_peak_v", max(peaks.values())),
    ]


if __name__ == "__main__":
    rf.run(main)
