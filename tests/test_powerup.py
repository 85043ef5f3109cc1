import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import rfmeasure as rf  # noqa: E402
from postrun import corrupt_table, expect_fail, expect_pass, run_post  # noqa: E402

NS = 1e-9


# writers

def write_table(path, names, columns):
    rows = np.column_stack([np.asarray(values, dtype=float) for values in columns])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<19}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .12e}" for value in row) + "\n")


def write_setup(path, values, echoed=()):
    # the decks write measured values with print (key = value) and constants with echo (key value)
    with open(path, "w") as handle:
        for key, value in values.items():
            if key in echoed:
                handle.write(f"{key} {value!r}\n")
            else:
                handle.write(f"{key} = {value:.12e}\n")


def uneven_time(start, stop, shortest, longest, seed=3):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int((stop - start) / shortest) + 1)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# bias bench

FINAL_V = 0.8
RAMP_END_S = 20 * NS
BIAS_SETUP = {"vg1_final_v": FINAL_V, "ramp_end_s": RAMP_END_S, "band": 0.01, "iref_fast_ua": 52.5}
BIAS_TIME = uneven_time(0.0, 400 * NS, 0.02 * NS, 0.1 * NS)


def exponential(time, begin, start_v, tau, final=FINAL_V):
    elapsed = np.clip(time - begin, 0, None)
    return final + (start_v - final) * np.exp(-elapsed / tau)


def bias_case(folder, vg1=None, time=BIAS_TIME, setup=None):
    if vg1 is None:
        vg1 = exponential(time, 5 * NS, 0.0, 10 * NS)
    write_table(folder / "bias_vg1.dat", ["time", "vg1"], [time, vg1])
    write_setup(folder / "bias_setup.txt", BIAS_SETUP if setup is None else setup, echoed=("band",))
    return folder


@pytest.mark.parametrize("start_v", [0.0, 2 * FINAL_V])
def test_exponential_settles_at_tau_ln_100(tmp_path, start_v):
    # from either side the distance falls from 100 to 1 times the band
    tau = 10 * NS
    bias_case(tmp_path, exponential(BIAS_TIME, 5 * NS, start_v, tau))
    figures = expect_pass("post_bias.py", tmp_path)
    expected = (5 * NS + tau * math.log(100) - RAMP_END_S) / NS
    assert figures["vg_settle_ns"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("swing", [0.03, -0.03])
def test_ringing_settles_at_last_entry(tmp_path, swing):
    # in at 29.7 ns, out again at 33.33 ns, back in for good at 46.67 ns
    time = np.array([0, 30, 40, 50, 400]) * NS
    vg1 = np.array([0, 1, 1 + swing, 1, 1]) * FINAL_V
    bias_case(tmp_path, vg1, time)
    figures = expect_pass("post_bias.py", tmp_path)
    assert figures["vg_settle_ns"] == pytest.approx(40 + 10 * 2 / 3 - 20, abs=1e-6)


def test_settling_time_interpolates_exactly():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.5, 0.9, 1.002, 1.0])
    assert rf.settling_time(time, values, 1.0, 0.01) == pytest.approx(1.0 + 2.0 * 0.09 / 0.098, abs=1e-12)


@pytest.mark.parametrize("vg1", [
    exponential(BIAS_TIME, 5 * NS, 0.0, 200 * NS),
    np.where(BIAS_TIME < 399 * NS, exponential(BIAS_TIME, 5 * NS, 0.0, 10 * NS), 1.05 * FINAL_V),
], ids=["too slow", "leaves at the end"])
def test_ending_outside_the_band_fails(tmp_path, vg1):
    bias_case(tmp_path, vg1)
    expect_fail("post_bias.py", tmp_path)


@pytest.mark.parametrize("vg1", [
    np.full(BIAS_TIME.size, FINAL_V),
    FINAL_V * (1 + 0.009 * np.sin(BIAS_TIME / (7 * NS))),
], ids=["flat", "wobbling inside"])
def test_never_leaving_the_band_fails(tmp_path, vg1):
    bias_case(tmp_path, vg1)
    expect_fail("post_bias.py", tmp_path)


def test_settling_before_the_ramp_end_fails(tmp_path):
    bias_case(tmp_path, setup={**BIAS_SETUP, "ramp_end_s": 60 * NS})
    expect_fail("post_bias.py", tmp_path)


@pytest.mark.parametrize("band", [0.0, -0.01, 1.5])
def test_bias_band_out_of_range_fails(tmp_path, band):
    bias_case(tmp_path, setup={**BIAS_SETUP, "band": band})
    expect_fail("post_bias.py", tmp_path)


# startup bench

WINDOW = {"window_start_s": 800 * NS, "window_stop_s": 1000 * NS}
RELEASE = {"iref_held_ua": 2e-4, "mirror_held_ua": 3e-4, "supply_held_v": 1.2, "supply_released_v": 1.19}
STARTUP_SETUP = {**WINDOW, "pdc_avg_mw": 27.5, "iref_fast_ua": 52.5, "iref_slow_ua": 47.25, "iref_release_ua": 49.5,
                 **RELEASE}


def startup_case(folder, time=None, power=None, setup=None):
    if time is None:
        time = uneven_time(599.5 * NS, 1000 * NS, 0.5 * NS, 2 * NS)
        power = np.full(time.size, 27.5)
    write_table(folder / "startup_power.dat", ["time", "power_mw"], [time, power])
    write_setup(folder / "startup_setup.txt", STARTUP_SETUP if setup is None else setup,
                echoed=tuple(WINDOW))
    return folder


def step_power():
    # 50 mW before 790 ns, 20 mW to 840 ns, 30 mW from 860 ns, dense samples early and sparse late
    time = np.concatenate((np.arange(600, 840) + 0.5, [840, 860, 900, 950, 1000])) * NS
    power = np.where(time < 790 * NS, 50.0, np.where(time <= 840 * NS, 20.0, 30.0))
    return time, power


def test_constant_power_reads_back(tmp_path):
    startup_case(tmp_path)
    figures = expect_pass("post_startup.py", tmp_path)
    assert figures["pdc_mw"] == pytest.approx(27.5, abs=1e-9)


def test_power_step_reads_time_weighted_mean(tmp_path):
    time, power = step_power()
    inside = (time >= WINDOW["window_start_s"]) & (time <= WINDOW["window_stop_s"])
    assert abs(np.mean(power[inside]) - 27.5) > 5
    assert abs(np.mean(power) - 27.5) > 5

    # 20 mW for 40 ns, 25 mW on average for 20 ns, 30 mW for 140 ns
    startup_case(tmp_path, time, power)
    figures = expect_pass("post_startup.py", tmp_path)
    assert figures["pdc_mw"] == pytest.approx((20 * 40 + 25 * 20 + 30 * 140) / 200, abs=1e-9)


@pytest.mark.parametrize("scale, passes", [(1.0005, True), (0.9995, True), (1.002, False), (0.998, False)])
def test_power_must_agree_with_ngspice(tmp_path, scale, passes):
    time, power = step_power()
    startup_case(tmp_path, time, power, {**STARTUP_SETUP, "pdc_avg_mw": 27.5 * scale})
    if passes:
        figures = expect_pass("post_startup.py", tmp_path)
        assert figures["pdc_mw"] == pytest.approx(27.5, abs=1e-9)
    else:
        expect_fail("post_startup.py", tmp_path)


@pytest.mark.parametrize("change", [
    {"window_stop_s": 1100 * NS},
    {"window_start_s": 500 * NS},
    {"window_start_s": 1000 * NS, "window_stop_s": 800 * NS},
])
def test_power_window_outside_the_trace_fails(tmp_path, change):
    startup_case(tmp_path, setup={**STARTUP_SETUP, **change})
    expect_fail("post_startup.py", tmp_path)


# reference current: the bias bench's one ramp, the least of the startup bench's two ramps and release

CASES_BY_SCRIPT = {
    "post_bias.py": (bias_case, BIAS_SETUP, {"vg_settle_ns", "iref_ua"}),
    "post_startup.py": (startup_case, STARTUP_SETUP, {"pdc_mw", "iref_ua"}),
}
IREF_KEYS = ("iref_fast_ua", "iref_slow_ua", "iref_release_ua")


@pytest.mark.parametrize("currents", [(52.5, 47.25, 49.5), (47.25, 52.5, 49.5), (52.5, 49.5, 47.25),
                                      (49.5, 52.5, 47.25), (47.25, 49.5, 52.5)])
def test_least_reference_current(tmp_path, currents):
    startup_case(tmp_path, setup={**STARTUP_SETUP, **dict(zip(IREF_KEYS, currents))})
    figures = expect_pass("post_startup.py", tmp_path)
    assert figures["iref_ua"] == 47.25


def test_reference_stuck_after_release_reads_its_own_current(tmp_path):
    # both ramps start, the release stays near zero
    startup_case(tmp_path, setup={**STARTUP_SETUP, "iref_release_ua": 2.3e-4})
    assert expect_pass("post_startup.py", tmp_path)["iref_ua"] == 2.3e-4


@pytest.mark.parametrize("change", [
    {"iref_held_ua": 0.6},
    {"mirror_held_ua": 0.6},
    {"mirror_held_ua": -0.01},
    {"supply_held_v": 0.0},
    {"supply_held_v": 1.19 * 0.94},
    {"supply_released_v": 0.0},
], ids=["diode on", "mirror on", "mirror negative", "supply off", "supply low", "supply lost"])
def test_release_not_from_zero_current_fails(tmp_path, change):
    # 0.6 uA is above 1% of the ramps' 47.25 uA, 6% off the supply is beyond 5%
    startup_case(tmp_path, setup={**STARTUP_SETUP, **change})
    expect_fail("post_startup.py", tmp_path)


def test_release_within_its_bounds_passes(tmp_path):
    startup_case(tmp_path, setup={**STARTUP_SETUP, "iref_held_ua": 0.47, "mirror_held_ua": 0.0,
                                  "supply_held_v": 1.19 * 1.04})
    assert expect_pass("post_startup.py", tmp_path)["iref_ua"] == 47.25


def test_bias_reference_current(tmp_path):
    bias_case(tmp_path, setup={**BIAS_SETUP, "iref_fast_ua": 23.5})
    assert expect_pass("post_bias.py", tmp_path)["iref_ua"] == 23.5


# broken inputs

def corrupt_setup(path, how, name):
    if how == "missing file":
        os.remove(path)
        return
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.split()[0] == name:
            lines[index] = {"missing key": "",
                            "garbled number": f"{name} = 2..0e-9",
                            "garbled line": f"{name} = 2e-9 V",
                            "nan": f"{name} = nan"}[how]
    Path(path).write_text("\n".join(lines) + "\n")


TABLES = [
    ("post_bias.py", bias_case, "bias_vg1.dat", name) for name in ("time", "vg1")
] + [
    ("post_startup.py", startup_case, "startup_power.dat", name) for name in ("time", "power_mw")
]
SETUPS = [
    ("post_bias.py", bias_case, "bias_setup.txt", name) for name in BIAS_SETUP
] + [
    ("post_startup.py", startup_case, "startup_setup.txt", name) for name in STARTUP_SETUP
]


@pytest.mark.parametrize("how", ["missing file", "missing column", "garbled number", "nan"])
@pytest.mark.parametrize("script, build, file_name, name", TABLES)
def test_broken_table_fails(tmp_path, script, build, file_name, name, how):
    build(tmp_path)
    corrupt_table(tmp_path / file_name, how, name)
    expect_fail(script, tmp_path)


@pytest.mark.parametrize("how", ["missing file", "missing key", "garbled number", "garbled line", "nan"])
@pytest.mark.parametrize("script, build, file_name, name", SETUPS)
def test_broken_setup_fails(tmp_path, script, build, file_name, name, how):
    build(tmp_path)
    corrupt_setup(tmp_path / file_name, how, name)
    expect_fail(script, tmp_path)


@pytest.mark.parametrize("script", list(CASES_BY_SCRIPT))
def test_no_run_folder_fails(tmp_path, script):
    done, _ = run_post(script, None)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_good_cases_pass(tmp_path):
    # the unbroken builds above must pass, or every failure test proves nothing
    for script, (build, _, names) in CASES_BY_SCRIPT.items():
        folder = tmp_path / script
        folder.mkdir()
        build(folder)
        assert set(expect_pass(script, folder)) == names


def test_setup_as_ngspice_writes_it():
    # print writes 'key = value' with numdgt digits, echo writes the line as given
    setup = rf.read_setup(CASES / "bias_setup.txt", tuple(BIAS_SETUP))
    assert setup["vg1_final_v"] == 0.8159958586258
    assert setup["ramp_end_s"] == 2e-8
    assert setup["band"] == 0.01
    assert setup["iref_fast_ua"] == setup["iref_slow_ua"] == 52.03718


@pytest.mark.parametrize("case, least", [
    ("startup_setup.txt", 51.71305),
    ("startup_setup_no_startup.txt", 2.287438e-04),
])
def test_startup_setup_as_ngspice_writes_it(tmp_path, case, least):
    # the design at typical, and a copy without the start-up device
    (tmp_path / "startup_setup.txt").write_text((CASES / case).read_text())
    time = uneven_time(599.5 * NS, 1000 * NS, 0.5 * NS, 2 * NS)
    power = rf.read_setup(CASES / case, ("pdc_avg_mw",))["pdc_avg_mw"]
    write_table(tmp_path / "startup_power.dat", ["time", "power_mw"], [time, np.full(time.size, power)])
    assert expect_pass("post_startup.py", tmp_path)["iref_ua"] == least
