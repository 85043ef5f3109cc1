import os

import rfmeasure as rf

SETUP_KEYS = ("tone_hz", "window_start_s", "window_stop_s", "kick_dd_s", "kick_cc_s", "kick_gate_s", "decay_after_s",
              "reset_code", "reset_read_s", "load_read_s", "hold_read_s", "tap_tolerance_v", "settle_from_s")
TAPS = tuple(f"tap{code}" for code in range(1, 8))
COLUMNS = ("vs", "vout", "vmid_dd", "vmid_cc", "vgate_cc", "supply", "table", "code0", "code1", "code2", "vctrl") + TAPS


def ladder_error(time, wave, code, instant, tolerance):
    """Distance of vctrl from the tap of code at instant, or None where another tap lies within tolerance of it.

    Tap 0 is ground.
    """
    taps = [0.0] + [rf.value_at(time, wave[name], instant) for name in TAPS]
    if any(abs(taps[other] - taps[code]) <= tolerance for other in range(8) if other != code):
        return None
    return abs(rf.value_at(time, wave["vctrl"], instant) - taps[code])


def main(argv):
    folder = rf.run_folder(argv)
    setup = rf.read_setup(os.path.join(folder, "tran_setup.txt"), SETUP_KEYS)
    wave = rf.load_wave(os.path.join(folder, "tran.dat"), COLUMNS)
    time = wave["time"]

    gain = rf.tone_gain_db(time, wave["vs"], wave["vout"],
                           setup["tone_hz"], setup["window_start_s"], setup["window_stop_s"])
    decay_dd = rf.kick_decay_db(time, wave["vmid_dd"], setup["kick_dd_s"], setup["decay_after_s"])
    decay_cc = rf.kick_decay_db(time, wave["vmid_cc"], setup["kick_cc_s"], setup["decay_after_s"])
    decay_gate = rf.kick_decay_db(time, wave["vgate_cc"], setup["kick_gate_s"], setup["decay_after_s"])

    # register and ladder: mid-scale after reset, the table code once loaded, still held after two more edges
    bits = (wave["code0"], wave["code1"], wave["code2"])
    table = rf.value_at(time, wave["table"], setup["load_read_s"])
    if abs(table - round(table)) > 1e-6 or not 0 <= round(table) <= 7:
        raise rf.MeasureError(f"the table code reads {table:g}, not a code from 0 to 7")
    tolerance = setup["tap_tolerance_v"]
    if tolerance <= 0:
        raise rf.MeasureError(f"the tap tolerance of {tolerance:g} V is not positive")
    expected = {"reset": int(setup["reset_code"]), "load": int(round(table)), "hold": int(round(table))}
    if expected["reset"] != setup["reset_code"] or not 0 <= expected["reset"] <= 7:
        raise rf.MeasureError(f"the reset code {setup['reset_code']:g} is not a code from 0 to 7")
    codes = {name: rf.read_code(time, bits, wave["supply"], setup[f"{name}_read_s"]) for name in expected}
    ladder = {name: ladder_error(time, wave, code, setup[f"{name}_read_s"], tolerance)
              for name, code in expected.items()}
    errors = sum(codes[name] != expected[name] or ladder[name] is None or ladder[name] > tolerance
                 for name in expected)

    # control node drift up to the first kick
    first_kick = min(setup["kick_dd_s"], setup["kick_cc_s"], setup["kick_gate_s"])
    drift = abs(rf.value_at(time, wave["vctrl"], first_kick)
                - rf.value_at(time, wave["vctrl"], setup["settle_from_s"]))

    result = [("gain_db", gain), ("decay_dd_db", decay_dd), ("decay_cc_db", decay_cc), ("decay_gate_cc_db", decay_gate),
              ("code_errors", errors)]

    # a bit between the rails has no code, so only readable codes are printed
    result += [(f"{name}_code", code) for name, code in codes.items() if code is not None]
    result += [(f"{name}_vctrl_mv", error * 1e3) for name, error in ladder.items() if error is not None]
    result.append(("vctrl_drift_mv", drift * 1e3))
    return result


if __name__ == "__main__":
    rf.run(main)
