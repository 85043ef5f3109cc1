import math

import numpy as np
import pytest

from postrun import corrupt_table, expect_fail, expect_pass
from test_rfmeasure import write_wrdata

SWEEP_HZ = np.linspace(1e9, 300e9, 5981)
WINDINGS = ("tin_p", "tin_s", "tmid_p", "tmid_s", "tout_p", "tout_s")


def winding(inductance, capacitance, resistance, frequency=SWEEP_HZ):
    """A winding's series inductance and loss across its own capacitance."""
    omega = 2 * math.pi * frequency
    series = resistance + 1j * omega * inductance
    return series / (1 + 1j * omega * capacitance * series)


def crossing_hz(inductance, capacitance, resistance):
    return math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)


def capacitance_for(inductance, target_hz):
    return 1 / (inductance * (2 * math.pi * target_hz) ** 2)


# one resonance a winding, from 50 to 100 GHz
BENIGN = {name: (0.5e-9, capacitance_for(0.5e-9, (50 + 10 * index) * 1e9), 5.0)
          for index, name in enumerate(WINDINGS)}


def write_case(folder, windings=None, frequency=SWEEP_HZ, impedances=None):
    values = dict(BENIGN)
    values.update(windings or {})
    columns = [(f"z_{name}", winding(*values[name], frequency=frequency)) for name in WINDINGS]
    for name, impedance in (impedances or {}).items():
        columns[WINDINGS.index(name)] = (f"z_{name}", impedance)
    write_wrdata(folder / "srf.dat", "frequency", frequency, columns)
    return folder


# known answers

def test_known_resonance(tmp_path):
    # 1 nH across 15 fF with 10 ohm in series crosses at 41.06 GHz, between grid points
    figures = expect_pass("post_srf.py", write_case(tmp_path, {"tmid_p": (1e-9, 15e-15, 10.0)}))
    expected = crossing_hz(1e-9, 15e-15, 10.0) / 1e9
    assert expected == pytest.approx(41.06, abs=0.01)
    assert figures["srf_tmid_p_ghz"] == pytest.approx(expected, abs=0.01)
    for name in WINDINGS:
        if name != "tmid_p":
            assert figures[f"srf_{name}_ghz"] == pytest.approx(crossing_hz(*BENIGN[name]) / 1e9, abs=0.01)
    assert figures["srf_min_ghz"] == pytest.approx(expected, abs=0.01)


def test_lowest_in_both_orders(tmp_path):
    low = (2e-9, capacitance_for(2e-9, 30e9), 20.0)
    lower = (2e-9, capacitance_for(2e-9, 25e9), 20.0)
    figures = expect_pass("post_srf.py", write_case(tmp_path, {"tin_s": low, "tout_p": lower}))
    assert figures["srf_min_ghz"] == pytest.approx(crossing_hz(*lower) / 1e9, abs=0.01)
    assert figures["srf_tin_s_ghz"] == pytest.approx(crossing_hz(*low) / 1e9, abs=0.01)

    figures = expect_pass("post_srf.py", write_case(tmp_path, {"tin_s": lower, "tout_p": low}))
    assert figures["srf_min_ghz"] == pytest.approx(crossing_hz(*lower) / 1e9, abs=0.01)
    assert figures["srf_tout_p_ghz"] == pytest.approx(crossing_hz(*low) / 1e9, abs=0.01)


def test_first_of_two_resonances(tmp_path):
    # two tanks in series: the reactance falls at 30 GHz, rises again and falls at 70 GHz
    first = winding(1e-9, capacitance_for(1e-9, 30e9), 5.0)
    second = winding(0.3e-9, capacitance_for(0.3e-9, 70e9), 2.0)
    figures = expect_pass("post_srf.py", write_case(tmp_path, impedances={"tout_s": first + second}))
    assert figures["srf_tout_s_ghz"] == pytest.approx(29.9, abs=0.3)
    assert figures["srf_min_ghz"] == figures["srf_tout_s_ghz"]


# failures

def test_no_crossing_in_the_sweep_fails(tmp_path):
    # 0.1 nH across 2 fF resonates near 356 GHz
    expect_fail("post_srf.py", write_case(tmp_path, {"tout_p": (0.1e-9, 2e-15, 2.0)}))


def test_capacitive_start_fails(tmp_path):
    capacitor = 1 / (2j * math.pi * SWEEP_HZ * 100e-15)
    expect_fail("post_srf.py", write_case(tmp_path, impedances={"tin_p": capacitor}))


def test_reversed_drive_fails(tmp_path):
    # a source turned round reads the winding's impedance with the opposite sign
    expect_fail("post_srf.py", write_case(tmp_path, impedances={"tmid_s": -winding(*BENIGN["tmid_s"])}))


def test_short_sweep_fails(tmp_path):
    expect_fail("post_srf.py", write_case(tmp_path, frequency=np.linspace(1e9, 120e9, 2381)))


@pytest.mark.parametrize("how", ["missing file", "missing column", "garbled number", "nan"])
def test_broken_table_fails(tmp_path, how):
    write_case(tmp_path)
    corrupt_table(tmp_path / "srf.dat", how, "z_tmid_s")
    expect_fail("post_srf.py", tmp_path)


def test_no_run_folder_fails():
    expect_fail("post_srf.py", None)
