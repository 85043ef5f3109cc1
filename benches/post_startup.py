import os

import rfmeasure as rf

SETUP_KEYS = ("window_start_s", "window_stop_s", "pdc_avg_mw", "iref_fast_ua", "iref_slow_ua", "iref_release_ua",
              "iref_held_ua", "mirror_held_ua", "supply_held_v", "supply_released_v")

# ngspice's own average must agree within this fraction
AGREEMENT = 1e-3

# the held reference may carry at most this fraction of the ramps' current, or the release proves nothing
HELD_FRACTION = 1e-2

# the supply at the release must be within this fraction of the supply 2 us later
SUPPLY_FRACTION = 5e-2


def check_release(setup):
    ramps = min(setup["iref_fast_ua"], setup["iref_slow_ua"])
    for key in ("iref_held_ua", "mirror_held_ua"):
        if not 0 <= setup[key] <= HELD_FRACTION * ramps:
            raise rf.MeasureError(f"{key} is {setup[key]:.6g} uA at the release, "
                                  f"so the reference is not held at zero current")
    held = setup["supply_held_v"]
    released = setup["supply_released_v"]
    if released <= 0 or abs(held - released) > SUPPLY_FRACTION * released:
        raise rf.MeasureError(f"the supply reads {held:.6g} V at the release and {released:.6g} V after it, "
                              f"so it was not up when the reference was released")


def main(argv):
    folder = rf.run_folder(argv)
    setup = rf.read_setup(os.path.join(folder, "startup_setup.txt"), SETUP_KEYS)
    wave = rf.load_wave(os.path.join(folder, "startup_power.dat"), ("power_mw",))

    pdc = rf.time_mean(wave["time"], wave["power_mw"], setup["window_start_s"], setup["window_stop_s"])
    reference = setup["pdc_avg_mw"]
    if abs(pdc - reference) > AGREEMENT * abs(reference):
        raise rf.MeasureError(f"supply power {pdc:.6g} mW differs from ngspice's average {reference:.6g} mW")

    check_release(setup)
    iref = min(setup["iref_fast_ua"], setup["iref_slow_ua"], setup["iref_release_ua"])
    return [("pdc_mw", pdc), ("iref_ua", iref)]


if __name__ == "__main__":
    rf.run(main)
