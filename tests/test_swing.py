import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from postrun import corrupt_table, expect_fail, expect_pass  # noqa: E402

TONE_HZ = 24.125e9
LEVEL_DBM = -22.0
GAIN_DB = 17.5
START_S = 3e-9 - 24 / TONE_HZ
STOP_S = 3e-9
SETUP = {"tone_hz": TONE_HZ, "level_dbm": LEVEL_DBM, "window_start_s": START_S, "window_stop_s": STOP_S}
DRAINS = ("drain1p", "drain1n", "drain2p", "drain2n")
FIGURES = {"pin_dbm", "gain_db", "drain1_peak_v", "drain2_peak_v", "drain_peak_v"}

# each drain at 1.1 V with its own swing, in volts
QUIET = {"drain1p": 0.08, "drain1n": 0.08, "drain2p": 0.5, "drain2n": 0.5}


def uneven_time(stop, seed=5):
    steps = np.random.default_rng(seed).uniform(0.1e-12, 0.5e-12, int(stop / 0.1e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def swing_case(folder, swings=QUIET, level_dbm=LEVEL_DBM, setup=None, spike=0.0):
    """A settled tone at level_dbm of available power; every drain swings about 1.1 V, spike adds a pulse before the window."""
    time = uneven_time(STOP_S + 1e-12)
    amplitude = math.sqrt(8 * 100 * 1e-3 * 10 ** (level_dbm / 10))
    carrier = np.sin(2 * math.pi * TONE_HZ * time)
    columns = {"vs": amplitude * carrier, "vout": 10 ** (GAIN_DB / 20) * amplitude / 2 * carrier}
    for index, name in enumerate(DRAINS):
        # the sides swing in opposite phase
        sign = 1 if index % 2 == 0 else -1
        columns[name] = 1.1 + sign * swings[name] * carrier
    columns["drain2p"] = columns["drain2p"] + spike * np.exp(-(((time - 0.5e-9) / 10e-12) ** 2))
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    with open(folder / "swing.dat", "w") as handle:
        handle.write(" " + " ".join(f"{name:<19}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .12e}" for value in row) + "\n")
    with open(folder / "swing_setup.txt", "w") as handle:
        for key, value in (setup or SETUP).items():
            handle.write(f"{key} {value!r}\n")
    return folder


def passes(folder):
    figures = expect_pass("post_swing.py", folder)
    assert set(figures) == FIGURES
    return figures


# known answers

def test_known_sine(tmp_path):
    figures = passes(swing_case(tmp_path))
    assert figures["drain_peak_v"] == pytest.approx(1.6, abs=1e-4)
    assert figures["drain2_peak_v"] == pytest.approx(1.6, abs=1e-4)
    assert figures["drain1_peak_v"] == pytest.approx(1.18, abs=1e-4)
    assert figures["pin_dbm"] == pytest.approx(LEVEL_DBM, abs=0.01)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_twice_the_swing_reads_twice(tmp_path):
    swings = {name: 2 * value for name, value in QUIET.items()}
    figures = passes(swing_case(tmp_path, swings))
    assert figures["drain_peak_v"] == pytest.approx(2.1, abs=1e-4)
    assert figures["drain1_peak_v"] == pytest.approx(1.26, abs=1e-4)


def test_peak_before_the_window_plays_no_part(tmp_path):
    figures = passes(swing_case(tmp_path, spike=1.5))
    assert figures["drain_peak_v"] == pytest.approx(1.6, abs=1e-4)


# the worst drain

@pytest.mark.parametrize("high, low", [(high, low) for high in DRAINS for low in DRAINS if high != low])
def test_worst_drain_in_both_orders(tmp_path, high, low):
    swings = {name: 0.05 for name in DRAINS}
    swings[high] = 0.62
    swings[low] = 0.57
    figures = passes(swing_case(tmp_path, swings))
    assert figures["drain_peak_v"] == pytest.approx(1.72, abs=1e-4)
    stage = high[5]
    other = "2" if stage == "1" else "1"
    assert figures[f"drain{stage}_peak_v"] == pytest.approx(1.72, abs=1e-4)
    expected = 1.67 if low[5] == other else 1.15
    assert figures[f"drain{other}_peak_v"] == pytest.approx(expected, abs=1e-4)


# broken input

@pytest.mark.parametrize("how", ["missing file", "missing column", "garbled number", "nan"])
@pytest.mark.parametrize("name", ["vs", "drain1n", "drain2p"])
def test_broken_table_fails(tmp_path, how, name):
    swing_case(tmp_path)
    corrupt_table(tmp_path / "swing.dat", how, name)
    expect_fail("post_swing.py", tmp_path)


@pytest.mark.parametrize("key", list(SETUP))
def test_setup_without_a_key_fails(tmp_path, key):
    swing_case(tmp_path, setup={name: value for name, value in SETUP.items() if name != key})
    expect_fail("post_swing.py", tmp_path)


def test_missing_setup_fails(tmp_path):
    swing_case(tmp_path)
    (tmp_path / "swing_setup.txt").unlink()
    expect_fail("post_swing.py", tmp_path)


@pytest.mark.parametrize("level_dbm", [-16.0, -28.0, -22.3])
def test_source_at_another_level_fails(tmp_path, level_dbm):
    # -16 and -28 dBm are the source's amplitude doubled and halved
    expect_fail("post_swing.py", swing_case(tmp_path, level_dbm=level_dbm))


@pytest.mark.parametrize("change", [
    {"window_start_s": START_S + 0.5 / TONE_HZ},
    {"window_stop_s": STOP_S + 10e-12},
    {"window_start_s": STOP_S, "window_stop_s": START_S},
])
def test_window_not_whole_cycles_or_outside_fails(tmp_path, change):
    expect_fail("post_swing.py", swing_case(tmp_path, setup={**SETUP, **change}))


def test_no_tone_fails(tmp_path):
    expect_fail("post_swing.py", swing_case(tmp_path, level_dbm=-400.0))
