import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import rfmeasure as rf  # noqa: E402
from postrun import corrupt_table as corrupt, expect_fail, expect_pass, run_post  # noqa: E402

KT0 = 4 * 1.380649e-23 * 290 * 100
MAIN_HZ = 1e9 + 125e6 * np.arange(473)
FINE_HZ = 0.5e9 + 10e6 * np.arange(151)
TONE_HZ = 24.125e9
SQRT2 = math.sqrt(2)

# single-ended waves from mixed-mode ones, columns d1 d2 c1 c2, rows a1 a2 a3 a4
FROM_MIXED = np.array([
    [1, 0, 1, 0],
    [-1, 0, 1, 0],
    [0, 1, 0, 1],
    [0, -1, 0, 1],
]) / SQRT2


# writers

def write_wrdata(path, scale_name, scale, columns):
    header = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            fields += [values.real, values.imag]
        else:
            header.append(name)
            fields.append(values.astype(float))
    rows = np.column_stack(fields)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def write_sparam(path, frequency, s):
    s = np.asarray(s, dtype=complex)
    columns = [(f"S_{i + 1}_{j + 1}", s[:, i, j]) for i in range(4) for j in range(4)]
    write_wrdata(path, "frequency", frequency, columns)


def write_drive(path, frequency, impedances=None):
    # benign default: a resistor with a series inductance, no reactance zero, and uncoupled taps
    impedances = dict(impedances or {})
    columns = []
    for name in rf.DRIVE_NAMES:
        if name in ("z_tap12", "z_tap21"):
            default = np.zeros(frequency.size)
        else:
            default = 50 + 2j * math.pi * frequency * 1e-10
        columns.append((name, np.asarray(impedances.get(name, default), dtype=complex)))
    write_wrdata(path, "frequency", frequency, columns)


def write_setup(path, values):
    with open(path, "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} {value!r}\n")


def from_mixed(sdd, sdc, scd, scc):
    count = sdd.shape[0]
    mixed = np.zeros((count, 4, 4), dtype=complex)
    mixed[:, :2, :2] = sdd
    mixed[:, :2, 2:] = sdc
    mixed[:, 2:, :2] = scd
    mixed[:, 2:, 2:] = scc
    return FROM_MIXED @ mixed @ FROM_MIXED.T


def flat(two_port, count):
    return np.broadcast_to(np.asarray(two_port, dtype=complex), (count, 2, 2)).copy()


STABLE_DD = [[0.1, 0.01], [2.0, 0.1]]
STABLE_CC = [[0.2, 0.001], [0.01, 0.2]]


def sparam_case(folder, main=None, fine=None, drive_main=None, drive_fine=None):
    if main is None:
        count = MAIN_HZ.size
        main = from_mixed(flat(STABLE_DD, count), flat(0, count), flat(0, count), flat(STABLE_CC, count))
    if fine is None:
        count = FINE_HZ.size
        fine = from_mixed(flat(STABLE_DD, count), flat(0, count), flat(0, count), flat(STABLE_CC, count))
    write_sparam(folder / "sparam_main.dat", MAIN_HZ, main)
    write_sparam(folder / "sparam_fine.dat", FINE_HZ, fine)
    write_drive(folder / "drive_main.dat", MAIN_HZ, drive_main)
    write_drive(folder / "drive_fine.dat", FINE_HZ, drive_fine)
    return folder


# resistor networks

def port_s(resistors, ports, node_count, z0=50.0, transconductances=()):
    """S of a network of resistors (a, b, ohm) and transconductances (out, into, plus, minus, siemens).

    Node -1 is ground. A transconductance drives its current from node out through itself into
    node into, as an ngspice G element does.
    """
    y = np.zeros((node_count, node_count))
    for a, b, ohm in resistors:
        g = 1 / ohm
        for p, q in ((a, b), (b, a)):
            if p >= 0:
                y[p, p] += g
                if q >= 0:
                    y[p, q] -= g
    for out, into, plus, minus, g in transconductances:
        for node, sign in ((out, 1), (into, -1)):
            y[node, plus] += sign * g
            y[node, minus] -= sign * g
    inner = [n for n in range(node_count) if n not in ports]
    ypp = y[np.ix_(ports, ports)]
    if inner:
        ypi = y[np.ix_(ports, inner)]
        yip = y[np.ix_(inner, ports)]
        yii = y[np.ix_(inner, inner)]
        ypp = ypp - ypi @ np.linalg.solve(yii, yip)
    unit = np.eye(len(ports))
    return (unit - z0 * ypp) @ np.linalg.inv(unit + z0 * ypp)


def differential_pad():
    # 6 dB T-pad per side with its shunt arm bridged across the pair (100 ohm differential)
    series = 50 / 3
    bridge = 400 / 3
    inp, inn, outp, outn, midp, midn = range(6)
    resistors = [(inp, midp, series), (midp, outp, series), (inn, midn, series), (midn, outn, series),
                 (midp, midn, bridge)]
    return port_s(resistors, [inp, inn, outp, outn], 6)


# mixed-mode conversion

def test_pad_figures(tmp_path):
    s = differential_pad()
    sparam_case(tmp_path, main=np.repeat(s[None], MAIN_HZ.size, 0), fine=np.repeat(s[None], FINE_HZ.size, 0))
    figures = expect_pass("post_sparam.py", tmp_path)
    assert figures["s21_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s12_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s11_db"] < -200
    assert figures["s22_db"] < -200
    assert figures["k_dd"] == pytest.approx(2.125, abs=1e-6)
    assert figures["delta_dd"] == pytest.approx(0.25, abs=1e-6)

    # the bridge carries no common-mode current, so that mode sees a bare 33.3 ohm in series
    assert figures["k_cc"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_cc"] == pytest.approx(0.5, abs=1e-6)
    assert figures["k_dd_fine"] == pytest.approx(2.125, abs=1e-6)
    assert figures["delta_cc_fine"] == pytest.approx(0.5, abs=1e-6)
    assert figures["s21_dc_db"] < -200
    assert figures["drive_crossings"] == 0
    assert figures["drive_flags"] == 0
    assert "drive_min_real_ohm" not in figures


def test_ngspice_port_convention():
    # the table was written by ngspice's .sp from the deck beside it, whose gm makes it non-reciprocal
    frequency, s = rf.load_sparam(ROOT / "tests" / "cases" / "pad_sparam.dat")
    inp, inn, outp, outn, midp, midn = range(6)
    series = 50 / 3
    resistors = [(inp, midp, series), (midp, outp, series), (inn, midn, series), (midn, outn, series),
                 (midp, midn, 400 / 3), (midp, -1, 400)]
    expected = port_s(resistors, [inp, inn, outp, outn], 6, transconductances=[(outn, outp, inp, inn, 0.02)])
    assert frequency.size == 4
    assert np.abs(s - expected).max() < 1e-6
    assert np.abs(s - expected.T).max() > 0.5

    sdd, sdc, scd, scc = rf.mixed_mode(s)
    assert sdd[0, 1, 0] == pytest.approx((expected[2, 0] - expected[2, 1] - expected[3, 0] + expected[3, 1]) / 2,
                                         abs=1e-6)
    assert abs(sdd[0, 1, 0] - sdd[0, 0, 1]) > 1


SDD = np.array([[0.30 + 0.10j, 0.02 - 0.01j], [1.50 - 2.00j, -0.20 + 0.25j]])
SDC = np.array([[0.03j, 0.004], [0.10, -0.05j]])
SCD = np.array([[-0.02, 0.006j], [0.02j, 0.07]])
SCC = np.array([[0.60, 0.001], [0.003j, 0.50j]])


def test_mixed_mode_recovers_parts():
    s = from_mixed(*(part[None] for part in (SDD, SDC, SCD, SCC)))
    sdd, sdc, scd, scc = rf.mixed_mode(s)
    assert np.allclose(sdd[0], SDD, atol=1e-12)
    assert np.allclose(sdc[0], SDC, atol=1e-12)
    assert np.allclose(scd[0], SCD, atol=1e-12)
    assert np.allclose(scc[0], SCC, atol=1e-12)

    # spelled out on the single-ended terms
    single = s[0]
    sdd21 = (single[2, 0] - single[2, 1] - single[3, 0] + single[3, 1]) / 2
    sdc21 = (single[2, 0] + single[2, 1] - single[3, 0] - single[3, 1]) / 2
    scd21 = (single[2, 0] - single[2, 1] + single[3, 0] - single[3, 1]) / 2
    assert sdd[0, 1, 0] == pytest.approx(sdd21, abs=1e-12)
    assert sdc[0, 1, 0] == pytest.approx(sdc21, abs=1e-12)
    assert scd[0, 1, 0] == pytest.approx(scd21, abs=1e-12)


def test_mixed_mode_port_order_matters():
    s = from_mixed(*(part[None] for part in (SDD, SDC, SCD, SCC)))

    # inp and inn swapped flips the differential input
    swapped = s[:, [1, 0, 2, 3]][:, :, [1, 0, 2, 3]]
    sdd, _, _, _ = rf.mixed_mode(swapped)
    assert sdd[0, 1, 0] == pytest.approx(-SDD[1, 0], abs=1e-12)
    assert abs(sdd[0, 1, 0] - SDD[1, 0]) > 1

    # inn and outp swapped mixes input and output
    crossed = s[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]]
    sdd, _, _, _ = rf.mixed_mode(crossed)
    assert abs(abs(sdd[0, 1, 0]) - abs(SDD[1, 0])) > 0.5


def test_mode_conversion_both_directions(tmp_path):
    count = MAIN_HZ.size
    main = from_mixed(flat(SDD, count), flat(SDC, count), flat(SCD, count), flat(SCC, count))
    sparam_case(tmp_path, main=main)
    figures = expect_pass("post_sparam.py", tmp_path)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-5)
    assert figures["s12_db"] == pytest.approx(20 * math.log10(abs(SDD[0, 1])), abs=1e-5)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(SDD[0, 0])), abs=1e-5)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs(SDD[1, 1])), abs=1e-5)
    assert figures["s21_dc_db"] == pytest.approx(-20.0, abs=1e-5)

    # the same file with inn and outp swapped reads wrong
    write_sparam(tmp_path / "sparam_main.dat", MAIN_HZ, main[:, [0, 2, 1, 3]][:, :, [0, 2, 1, 3]])
    figures = expect_pass("post_sparam.py", tmp_path)
    assert abs(figures["s21_db"] - 20 * math.log10(2.5)) > 1


# stability

def test_rollett_of_unstable_two_port():
    k, delta = rf.rollett(np.array([[[0.9, 0.1], [3.0, 0.8]]], dtype=complex))
    assert k[0] == pytest.approx(-0.456, abs=1e-12)
    assert delta[0] == pytest.approx(0.42, abs=1e-12)

    # delta is a difference, so a flipped sign reads 0.7
    k, delta = rf.rollett(np.array([[[0.6j, 0.2], [2.0, -0.5j]]]))
    assert k[0] == pytest.approx(0.5, abs=1e-12)
    assert delta[0] == pytest.approx(0.1, abs=1e-12)


def test_rollett_without_transmission_stays_finite():
    two_ports = np.array([
        [[0.3, 0], [0, 0.3]],
        [[1.2, 0], [0, 0.3]],
        [[1.0, 0], [0, 0.3]],
        [[0.3, 1e-200], [1e-200, 0.3]],
    ], dtype=complex)
    k, delta = rf.rollett(two_ports)
    assert list(k) == [rf.K_LIMIT, -rf.K_LIMIT, 0.0, rf.K_LIMIT]
    assert np.allclose(delta, [0.09, 0.36, 0.3, 0.09])


def test_isolated_common_mode_prints_finite(tmp_path):
    count = MAIN_HZ.size
    isolated = [[0.2, 0], [0, 0.3]]
    main = from_mixed(flat(STABLE_DD, count), flat(0, count), flat(0, count), flat(isolated, count))
    count = FINE_HZ.size
    fine = from_mixed(flat(STABLE_DD, count), flat(0, count), flat(0, count), flat(isolated, count))
    sparam_case(tmp_path, main=main, fine=fine)
    done, figures = run_post("post_sparam.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "nan" not in done.stdout and "inf" not in done.stdout
    assert figures["k_cc"] == rf.K_LIMIT
    assert figures["k_cc_fine"] == rf.K_LIMIT


def unstable_case(folder, main_gain, fine_gain):
    # S11 = S22 = 0 and S12 = 0.1, so K = (1 + 0.01 g^2) / (0.2 g) and |delta| = 0.1 g
    def sweep(gains):
        count = gains.size
        sdd = np.zeros((count, 2, 2), dtype=complex)
        sdd[:, 0, 1] = 0.1
        sdd[:, 1, 0] = gains
        return from_mixed(sdd, flat(0, count), flat(0, count), flat(STABLE_CC, count))
    return sparam_case(folder, main=sweep(main_gain), fine=sweep(fine_gain))


def k_of(gain):
    return (1 + 0.01 * gain ** 2) / (0.2 * gain)


@pytest.mark.parametrize("where", [0, -1])
def test_least_k_at_either_end(tmp_path, where):
    main_gain = np.full(MAIN_HZ.size, 2.0)
    main_gain[where] = 5.0
    fine_gain = np.full(FINE_HZ.size, 2.0)
    fine_gain[10] = 8.0
    unstable_case(tmp_path, main_gain, fine_gain)
    figures = expect_pass("post_sparam.py", tmp_path)

    # the 0.6 GHz point counts only in the fine figures
    assert figures["k_dd"] == pytest.approx(k_of(5.0), abs=1e-6)
    assert figures["delta_dd"] == pytest.approx(0.5, abs=1e-6)
    assert figures["k_dd_fine"] == pytest.approx(k_of(8.0), abs=1e-6)
    assert figures["delta_dd_fine"] == pytest.approx(0.8, abs=1e-6)


def test_fine_points_join_stability_range(tmp_path):
    main_gain = np.full(MAIN_HZ.size, 2.0)
    fine_gain = np.full(FINE_HZ.size, 2.0)
    fine_gain[100] = 6.0
    fine_gain[10] = 8.0
    unstable_case(tmp_path, main_gain, fine_gain)
    figures = expect_pass("post_sparam.py", tmp_path)
    assert FINE_HZ[100] == pytest.approx(1.5e9)
    assert figures["k_dd"] == pytest.approx(k_of(6.0), abs=1e-6)
    assert figures["delta_dd"] == pytest.approx(0.6, abs=1e-6)


# worst match in the band

@pytest.mark.parametrize("edge", [24.0e9, 24.25e9])
def test_worst_match_at_either_band_edge(tmp_path, edge):
    count = MAIN_HZ.size
    sdd = flat(STABLE_DD, count)
    sdd[:, 0, 0] = 0.1
    sdd[:, 1, 1] = 0.05
    for outside in (23.875e9, 24.375e9):
        index = int(np.argmin(abs(MAIN_HZ - outside)))
        sdd[index, 0, 0] = 0.6
        sdd[index, 1, 1] = 0.6
    index = int(np.argmin(abs(MAIN_HZ - edge)))
    sdd[index, 0, 0] = 0.3j
    sdd[index, 1, 1] = -0.25
    sparam_case(tmp_path, main=from_mixed(sdd, flat(0, count), flat(0, count), flat(STABLE_CC, count)))
    figures = expect_pass("post_sparam.py", tmp_path)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-5)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-5)


def test_sweep_without_centre_point_fails(tmp_path):
    sparam_case(tmp_path)
    frequency = MAIN_HZ + 50e6
    count = frequency.size
    write_sparam(tmp_path / "sparam_main.dat", frequency,
                 from_mixed(flat(STABLE_DD, count), flat(0, count), flat(0, count), flat(STABLE_CC, count)))
    expect_fail("post_sparam.py", tmp_path)


def test_sweep_short_of_60_ghz_fails(tmp_path):
    sparam_case(tmp_path)
    frequency = MAIN_HZ[:-8]
    count = frequency.size
    write_sparam(tmp_path / "sparam_main.dat", frequency,
                 from_mixed(flat(STABLE_DD, count), flat(0, count), flat(0, count), flat(STABLE_CC, count)))
    expect_fail("post_sparam.py", tmp_path)


# driving-point check

def series_resonance(frequency, resistance, centre=1.135e9, inductance=1e-9):
    omega = 2 * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    slope = 2e-9 * (frequency - centre)
    return resistance + slope + 1j * (omega * inductance - 1 / (omega * capacitance))


def parallel_resonance(frequency, resistance, centre=24.06e9, inductance=0.2e-9):
    omega = 2 * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    return 1 / (1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance)))


@pytest.mark.parametrize("series, parallel, flags, least", [
    (-5.0, 200.0, 1, -5.0),
    (5.0, 200.0, 0, 5.0),
    (5.0, -200.0, 1, -200.0),
])
def test_driving_point_flags(tmp_path, series, parallel, flags, least):
    sparam_case(tmp_path,
                drive_main={"z_mid_dd": parallel_resonance(MAIN_HZ, parallel)},
                drive_fine={"z_vg2": series_resonance(FINE_HZ, series)})
    figures = expect_pass("post_sparam.py", tmp_path)
    assert figures["drive_crossings"] == 2
    assert figures["drive_flags"] == flags
    assert figures["drive_min_real_ohm"] == pytest.approx(least, rel=0.01)


def tap_network(r1, r2, r3, gm=0.0):
    """Impedance matrix of taps with r1 and r2 to ground and r3 between them, gm v(tap1) drawn out of tap 2."""
    y = np.array([[1 / r1 + 1 / r3, -1 / r3], [-1 / r3 + gm, 1 / r2 + 1 / r3]])
    return np.linalg.inv(y)


def test_tap_driving_points_of_a_resistor_network():
    # the in-phase pair leaves r3 idle, the anti-phase pair sees both arms in series across r3
    z = tap_network(100.0, 100.0, 50.0)
    points = rf.tap_driving_points(z[0, 0], z[0, 1], z[1, 0], z[1, 1])
    assert points["z_tap1"] == pytest.approx(60.0)
    assert points["z_tap2"] == pytest.approx(60.0)
    assert points["z_tap_cc"] == pytest.approx(50.0)
    assert points["z_tap_dd"] == pytest.approx(40.0)


def test_tap_driving_points_follow_the_probe_currents():
    # non-reciprocal, so z12 and z21 differ, and complex
    z = tap_network(100.0, 300.0, 50.0, gm=0.05) * (1 - 0.3j)
    assert abs(z[0, 1] - z[1, 0]) > 10
    points = rf.tap_driving_points(z[0, 0], z[0, 1], z[1, 0], z[1, 1])
    alone_1 = z @ [1, 0]
    alone_2 = z @ [0, 1]
    in_phase = z @ [0.5, 0.5]
    anti_phase = z @ [1, -1]
    assert points["z_tap1"] == pytest.approx(alone_1[0])
    assert points["z_tap2"] == pytest.approx(alone_2[1])
    assert points["z_tap_cc"] == pytest.approx(in_phase.mean())
    assert points["z_tap_dd"] == pytest.approx(anti_phase[0] - anti_phase[1])


def tap_resonance(frequency, resistance):
    return series_resonance(frequency, resistance, centre=15.5e9, inductance=0.3e-9)


def test_flag_at_tap_alone(tmp_path):
    sparam_case(tmp_path, drive_main={"z_tap11": tap_resonance(MAIN_HZ, -2.5)})
    figures = expect_pass("post_sparam.py", tmp_path)

    # tap 1 flags, while tap 2's inductance moves both pairs' crossings lower with a positive real part; the
    # anti-phase pair is counted apart
    assert figures["drive_crossings"] == 2
    assert figures["drive_flags"] == 1
    assert figures["tap_pair_flags"] == 0
    assert figures["drive_min_real_ohm"] == pytest.approx(-2.5, abs=0.01)


@pytest.mark.parametrize("coupling, flags, apart, least", [
    (4.0, 0, 1, 3.0),
    (-4.0, 1, 0, -0.5),
    (1.0, 0, 0, 2.0),
])
def test_flag_at_tap_pair(tmp_path, coupling, flags, apart, least):
    # each tap keeps 3 ohm at its resonance, so the anti-phase pair reads 6 - 2 coupling there, counted apart,
    # and the in-phase pair (6 + 2 coupling) / 4
    resonance = tap_resonance(MAIN_HZ, 3.0)
    coupled = np.full(MAIN_HZ.size, coupling, dtype=complex)
    sparam_case(tmp_path, drive_main={"z_tap11": resonance, "z_tap22": resonance,
                                      "z_tap12": coupled, "z_tap21": coupled})
    figures = expect_pass("post_sparam.py", tmp_path)
    assert figures["drive_crossings"] == 3
    assert figures["drive_flags"] == flags
    assert figures["tap_pair_flags"] == apart
    assert figures["drive_min_real_ohm"] == pytest.approx(least, abs=0.01)


def test_drive_table_without_the_tap_matrix_fails(tmp_path):
    # the table that the deck wrote before the taps were probed
    sparam_case(tmp_path)
    default = 50 + 2j * math.pi * MAIN_HZ * 1e-10
    write_wrdata(tmp_path / "drive_main.dat", "frequency", MAIN_HZ, [(name, default) for name in rf.POINT_NAMES])
    done, _ = run_post("post_sparam.py", tmp_path)
    assert done.returncode != 0
    assert "z_tap11" in done.stderr
    assert " = " not in done.stdout


def test_crossing_interpolation():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    impedance = np.array([-4 - 3j, -2 + 1j, 6 + 2j, 8 - 2j, 10 - 1j])
    at, real = rf.reactance_crossings(frequency, impedance)
    assert at == pytest.approx([1.75, 3.5])
    assert real == pytest.approx([-2.5, 7.0])

    # a point that sits on zero counts once
    at, real = rf.reactance_crossings(frequency, np.array([1 - 1j, 2 + 0j, 3 + 1j, 4 + 2j, 5 + 0j]))
    assert at == pytest.approx([2.0, 5.0])
    assert real == pytest.approx([2.0, 5.0])


# noise figure

def attenuator_inoise(loss_db, z0=100.0):
    """Input-referred noise of the source voltage for a matched T-pad at 290 K, noiseless source and load."""
    k = 10 ** (loss_db / 20)
    series = z0 * (k - 1) / (k + 1)
    shunt = 2 * z0 * k / (k * k - 1)
    pad = [(0, 1, series), (1, -1, shunt), (1, 2, series)]
    y = np.zeros((3, 3))
    for a, b, ohm in pad + [(0, -1, z0), (2, -1, z0)]:
        for p, q in ((a, b), (b, a)):
            if p >= 0:
                y[p, p] += 1 / ohm
                if q >= 0:
                    y[p, q] -= 1 / ohm
    z = np.linalg.inv(y)
    gain = z[2, 0] / z0
    noise = 0.0
    for a, b, ohm in pad:
        transfer = z[2, a] - (z[2, b] if b >= 0 else 0.0)
        noise += transfer ** 2 * 4 * 1.380649e-23 * 290 / ohm
    return math.sqrt(noise) / abs(gain)


def noise_case(folder, frequency, inoise_circuit):
    write_wrdata(folder / "noise.dat", "frequency", frequency,
                 [("inoise_circuit", np.asarray(inoise_circuit, dtype=float))])
    return folder


def test_nf_of_attenuator(tmp_path):
    # a matched pad adds noise of (L - 1) times the source's, so F = L
    frequency = 20e9 + 100e6 * np.arange(101)
    noise_case(tmp_path, frequency, np.full(frequency.size, attenuator_inoise(10.0)))
    figures = expect_pass("post_noise.py", tmp_path)
    assert figures["nf_db"] == pytest.approx(10.0, abs=1e-5)


def test_nf_of_noise_equal_to_source(tmp_path):
    noise_case(tmp_path, MAIN_HZ, np.full(MAIN_HZ.size, math.sqrt(KT0)))
    figures = expect_pass("post_noise.py", tmp_path)
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-4)


def test_nf_of_noiseless_circuit(tmp_path):
    noise_case(tmp_path, MAIN_HZ, np.zeros(MAIN_HZ.size))
    figures = expect_pass("post_noise.py", tmp_path)
    assert figures["nf_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low, high, expected", [(2.0, 4.0, 3.5), (4.0, 2.0, 4.5)])
def test_nf_interpolates_noise_power(tmp_path, low, high, expected):
    noise_case(tmp_path, [23.5e9, 24.0e9, 24.5e9, 25.0e9],
               np.sqrt(np.array([1.0, low, high, 1.0]) * KT0))
    figures = expect_pass("post_noise.py", tmp_path)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(expected), abs=1e-6)


def test_nf_off_the_sweep_fails(tmp_path):
    noise_case(tmp_path, [20e9, 22e9, 24e9], np.full(3, math.sqrt(KT0)))
    expect_fail("post_noise.py", tmp_path)


@pytest.mark.parametrize("value", ["-1e-10", "nan"])
def test_nf_of_negative_or_nan_noise_fails(tmp_path, value):
    noise_case(tmp_path, MAIN_HZ, np.full(MAIN_HZ.size, math.sqrt(KT0)))
    # the point that the figure reads, where a square would hide the sign
    line = int(np.argmin(np.abs(MAIN_HZ - rf.CENTRE_HZ))) + 1
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    lines[line] = f" {lines[line].split()[0]} {value}"
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    expect_fail("post_noise.py", tmp_path)


# transient gain and kick decay

def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2e-12, 2e-12, int(stop / 0.8e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def damped(time, kick, tau, base, frequency=24e9, amplitude=0.05):
    offset = np.clip(time - kick, 0, None)
    return base + np.where(time >= kick, amplitude * np.exp(-offset / tau) * np.sin(2 * math.pi * frequency * offset), 0)


GAIN_DB = 12.5
PHASE = -1.1
TRAN_SETUP = {
    "tone_hz": TONE_HZ,
    "window_start_s": 7e-9,
    "window_stop_s": 7e-9 + 100 / TONE_HZ,
    "kick_dd_s": 1e-9,
    "kick_cc_s": 4e-9,
    "kick_gate_s": 2.5e-9,
    "decay_after_s": 2e-9,
    "reset_code": 4,
    "reset_read_s": 0.8e-9,
    "load_read_s": 5.8e-9,
    "hold_read_s": 9e-9,
    "tap_tolerance_v": 10e-3,
    "settle_from_s": 0.5e-9,
}
TRAN_SUPPLY = 1.2
TRAN_LOAD_S = 5e-9

# ladder taps 0 to 7 as at typical, tap 0 on ground
TAP_VOLTS = (0.0, 0.183, 0.251, 0.293, 0.324, 0.353, 0.393, 0.823)


def register_codes(time, reset=4, loaded=3, held=None):
    """Code on the register's pins: the reset code, then the loaded one, then held (or not) from 8 ns."""
    codes = np.where(time < TRAN_LOAD_S, reset, loaded)
    if held is not None:
        codes = np.where(time < 8e-9, codes, held)
    return codes


def crossed(codes, first, second):
    """Codes with two bits swapped, as a ladder wired to the wrong pins would see them."""
    return (codes & ~((1 << first) | (1 << second))) | (((codes >> first) & 1) << second) | (
        ((codes >> second) & 1) << first)


def tran_case(folder, tau_dd=0.5e-9, tau_cc=1e-9, tau_gate=0.25e-9, setup=None, table=3, codes=register_codes, levels=None,
              vctrl_slope=0.0, ladder=None, vctrl_offset=0.0, taps=TAP_VOLTS):
    time = uneven_time(12e-9)
    omega = 2 * math.pi * TONE_HZ
    amplitude = 2e-3
    vs = amplitude * np.cos(omega * time) + 0.1
    vout = (10 ** (GAIN_DB / 20) / 2 * amplitude * np.cos(omega * time + PHASE)
            + 0.3e-3 * np.cos(2 * omega * time) + 0.05)
    code = codes(time)
    bits = [TRAN_SUPPLY * ((code >> weight) & 1) for weight in range(3)]
    for weight, level in (levels or {}).items():
        bits[weight] = np.full(time.size, level)
    columns = [("vs", vs), ("vout", vout),
               ("vmid_dd", damped(time, 1e-9, tau_dd, 0.0)),
               ("vmid_cc", damped(time, 4e-9, tau_cc, 0.6)),
               ("vgate_cc", damped(time, 2.5e-9, tau_gate, 0.8)),
               ("supply", np.full(time.size, TRAN_SUPPLY)),
               ("table", np.full(time.size, float(table))),
               ("code0", bits[0]), ("code1", bits[1]), ("code2", bits[2])]

    # the control node sits at the tap of the code that the ladder sees, and drifts from 0.5 ns to 1 ns
    seen = code if ladder is None else ladder(time)
    drift = vctrl_slope * (np.clip(time, 0.5e-9, 1e-9) - 0.5e-9)
    columns.append(("vctrl", np.asarray(taps)[seen] + vctrl_offset + drift))
    columns += [(f"tap{number}", np.full(time.size, taps[number])) for number in range(1, 8)]
    write_wrdata(folder / "tran.dat", "time", time, columns)
    write_setup(folder / "tran_setup.txt", setup or TRAN_SETUP)
    return folder


def test_tone_phasor_on_uneven_grid():
    time = uneven_time(6e-9, seed=3)
    omega = 2 * math.pi * TONE_HZ
    start, stop = 1e-9, 1e-9 + 100 / TONE_HZ
    source = rf.tone_phasor(time, 0.7 * np.cos(omega * time + 0.4) + 0.2, TONE_HZ, start, stop)
    assert abs(source) == pytest.approx(0.7, rel=5e-3)
    assert np.angle(source) == pytest.approx(0.4, abs=2e-3)
    gain = rf.tone_gain_db(time, np.cos(omega * time), 1.5 * np.sin(omega * time), TONE_HZ, start, stop)
    assert gain == pytest.approx(20 * math.log10(3.0), abs=0.01)
    lagging = rf.tone_phasor(time, np.sin(omega * time), TONE_HZ, start, stop)
    assert np.angle(lagging) == pytest.approx(-math.pi / 2, abs=2e-3)


@pytest.mark.parametrize("shortest, longest", [(0.01e-12, 10e-12), (0.01e-12, 0.3e-12)])
def test_tone_phasor_integrates_exactly(shortest, longest):
    # a ramp is exactly linear between any points, so a ragged grid gives 2j / w (the second grid
    # holds only steps short enough for the series weights)
    steps = np.random.default_rng(5).uniform(shortest, longest, int(220 / TONE_HZ / shortest))
    steps[::7] = 1e-18
    time = np.concatenate(([0.0], np.cumsum(steps)))
    omega = 2 * math.pi * TONE_HZ
    stop = 200 / TONE_HZ
    assert time[-1] > stop
    phasor = rf.tone_phasor(time, time, TONE_HZ, 0.0, stop)
    assert phasor * omega / 2 == pytest.approx(1j, abs=1e-9)


def test_tran_gain_and_decay(tmp_path):
    tran_case(tmp_path)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["decay_dd_db"] == pytest.approx(-8.686 * 2 / 0.5, abs=0.2)
    assert figures["decay_cc_db"] == pytest.approx(-8.686 * 2 / 1.0, abs=0.2)
    assert figures["decay_gate_cc_db"] == pytest.approx(-8.686 * 2 / 0.25, abs=0.4)


def test_gate_kick_read_on_its_own_wave(tmp_path):
    tran_case(tmp_path, tau_gate=2e-9, tau_cc=0.25e-9)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["decay_gate_cc_db"] == pytest.approx(-8.686 * 2 / 2.0, abs=0.2)
    assert figures["decay_cc_db"] == pytest.approx(-8.686 * 2 / 0.25, abs=0.4)


def test_growing_gate_kick_reads_positive(tmp_path):
    tran_case(tmp_path, tau_gate=-4e-9)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["decay_gate_cc_db"] == pytest.approx(8.686 * 2 / 4, abs=0.2)


def test_tran_without_the_gate_wave_fails(tmp_path):
    tran_case(tmp_path)
    lines = (tmp_path / "tran.dat").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "vgate_cc"]
    (tmp_path / "tran.dat").write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    expect_fail("post_tran.py", tmp_path)


def test_tran_reads_the_register(tmp_path):
    tran_case(tmp_path, table=3)
    figures = expect_pass("post_tran.py", tmp_path)
    assert (figures["reset_code"], figures["load_code"], figures["hold_code"]) == (4, 3, 3)
    assert figures["code_errors"] == 0
    assert figures["reset_vctrl_mv"] == figures["load_vctrl_mv"] == figures["hold_vctrl_mv"] == 0


@pytest.mark.parametrize("table", range(8))
def test_tran_control_node_at_every_table_tap(tmp_path, table):
    tran_case(tmp_path, table=table, codes=lambda time: register_codes(time, loaded=table))
    assert expect_pass("post_tran.py", tmp_path)["code_errors"] == 0


@pytest.mark.parametrize("ladder, errors", [
    (lambda time: crossed(register_codes(time), 1, 2), 3),
    (lambda time: crossed(register_codes(time), 0, 2), 3),
    (lambda time: register_codes(time) ^ 1, 3),
    (lambda time: register_codes(time) & 3, 1),
    (lambda time: register_codes(time) | 4, 2),
], ids=["bits 1 and 2 crossed", "bits 0 and 2 crossed", "bit 0 inverted", "bit 2 open low", "bit 2 stuck high"])
def test_tran_ladder_off_the_register_code(tmp_path, ladder, errors):
    # the register reads right, the ladder sees another code: 4 and 3 become 2 and 5, 1 and 6, 5 and 2,
    # 0 and 3, 4 and 7
    tran_case(tmp_path, ladder=ladder)
    figures = expect_pass("post_tran.py", tmp_path)
    assert (figures["reset_code"], figures["load_code"], figures["hold_code"]) == (4, 3, 3)
    assert figures["code_errors"] == errors


def test_tran_ladder_late_counts_the_load_alone(tmp_path):
    # the ladder takes the loaded code at 6 ns, after the read at 5.8 ns
    tran_case(tmp_path, ladder=lambda time: np.where(time < 6e-9, 4, 3))
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["code_errors"] == 1
    assert figures["load_vctrl_mv"] == pytest.approx(31.0, abs=1e-6)
    assert figures["reset_vctrl_mv"] == figures["hold_vctrl_mv"] == 0


@pytest.mark.parametrize("offset, errors", [(9e-3, 0), (-9e-3, 0), (11e-3, 3), (-11e-3, 3)])
def test_tran_control_node_tolerance(tmp_path, offset, errors):
    tran_case(tmp_path, vctrl_offset=offset)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["code_errors"] == errors
    assert figures["hold_vctrl_mv"] == pytest.approx(abs(offset) * 1e3, abs=1e-6)


def test_tran_dead_ladder_counts_every_code(tmp_path):
    tran_case(tmp_path, taps=(0.0,) * 8)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["code_errors"] == 3
    assert not {"reset_vctrl_mv", "load_vctrl_mv", "hold_vctrl_mv"} & set(figures)


def test_tran_taps_closer_than_the_tolerance_count(tmp_path):
    # tap 5 within 5 mV of tap 4, so mid-scale can't be told from code 5
    taps = list(TAP_VOLTS)
    taps[5] = taps[4] + 5e-3
    tran_case(tmp_path, taps=taps)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["code_errors"] == 1
    assert "reset_vctrl_mv" not in figures


@pytest.mark.parametrize("table, loaded, errors", [(6, 6, 0), (3, 6, 2), (6, 3, 2)])
def test_tran_code_bit_order(tmp_path, table, loaded, errors):
    # 3 and 6 are each other's bits reversed
    tran_case(tmp_path, table=table, codes=lambda time: register_codes(time, loaded=loaded))
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["load_code"] == loaded
    assert figures["code_errors"] == errors


def test_tran_wrong_reset_and_lost_hold_count(tmp_path):
    tran_case(tmp_path, codes=lambda time: register_codes(time, reset=0, held=4))
    figures = expect_pass("post_tran.py", tmp_path)
    assert (figures["reset_code"], figures["load_code"], figures["hold_code"]) == (0, 3, 4)
    assert figures["code_errors"] == 2


def test_tran_bit_between_rails_is_an_error(tmp_path):
    tran_case(tmp_path, levels={1: 0.5 * TRAN_SUPPLY})
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["code_errors"] == 3
    assert not {"reset_code", "load_code", "hold_code"} & set(figures)


def test_tran_control_drift(tmp_path):
    # 10 mV a ns from 0.5 ns to the kick at 1 ns
    tran_case(tmp_path, vctrl_slope=1e7)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["vctrl_drift_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["code_errors"] == 0


@pytest.mark.parametrize("change", [{"tap_tolerance_v": 0.0}, {"tap_tolerance_v": -0.01}, {"reset_code": 4.5},
                                    {"reset_code": 8}])
def test_tran_bad_tolerance_or_reset_code_fails(tmp_path, change):
    tran_case(tmp_path, setup={**TRAN_SETUP, **change})
    expect_fail("post_tran.py", tmp_path)


@pytest.mark.parametrize("table", [2.5, 8, -1])
def test_tran_table_code_out_of_range_fails(tmp_path, table):
    tran_case(tmp_path, table=table)
    expect_fail("post_tran.py", tmp_path)


@pytest.mark.parametrize("instant", [-1e-9, 13e-9])
def test_read_code_outside_the_data_fails(instant):
    time = np.linspace(0, 10e-9, 11)
    high = np.full(time.size, 1.2)
    with pytest.raises(rf.MeasureError):
        rf.read_code(time, (high, high, high), high, instant)


def test_read_code_with_the_supply_off_fails():
    time = np.linspace(0, 10e-9, 11)
    zero = np.zeros(time.size)
    with pytest.raises(rf.MeasureError):
        rf.read_code(time, (zero, zero, zero), zero, 5e-9)


def test_growing_kick_reads_positive(tmp_path):
    tran_case(tmp_path, tau_dd=-2e-9)
    figures = expect_pass("post_tran.py", tmp_path)
    assert figures["decay_dd_db"] == pytest.approx(8.686 * 2 / 2, abs=0.2)


def test_kick_decay_exact_on_fine_grid():
    time = np.arange(0, 4e-9, 0.05e-12)
    decay = rf.kick_decay_db(time, damped(time, 1e-9, 0.8e-9, -0.3), 1e-9, 2e-9)
    assert decay == pytest.approx(-8.686 * 2 / 0.8, abs=0.01)


@pytest.mark.parametrize("change", [
    {"window_stop_s": 7e-9 + 130 / TONE_HZ},
    {"window_stop_s": 7e-9 + 100.5 / TONE_HZ},
    {"window_start_s": TRAN_SETUP["window_stop_s"], "window_stop_s": TRAN_SETUP["window_start_s"]},
    {"kick_dd_s": 0.3e-9},
    {"kick_cc_s": 10e-9},
    {"kick_gate_s": 11e-9},
])
def test_tran_window_outside_fails(tmp_path, change):
    tran_case(tmp_path, setup={**TRAN_SETUP, **change})
    expect_fail("post_tran.py", tmp_path)


# compression

P1DB_SEGMENT = 20 / TONE_HZ
P1DB_WINDOW = 12 / TONE_HZ
P1DB_EDGE = 2 / TONE_HZ
P1DB_HOLD = P1DB_SEGMENT


def p1db_case(folder, amplifier, levels_dbm, swinging="drain2p", settle_s=0.0):
    """One stepped sweep as the p1db bench writes it: a level every 20 cycles, reached in 2, the first held twice as long.

    The output rises as 1 - exp(-t / settle_s) from the cold start where settle_s is above zero.
    """
    time = uneven_time(P1DB_HOLD + len(levels_dbm) * P1DB_SEGMENT + 0.01e-9, seed=11)
    amplitudes = [math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10)) for dbm in levels_dbm]
    corners = [0.0]
    values = [amplitudes[0]]
    for level in range(1, len(amplitudes)):
        corners += [P1DB_HOLD + level * P1DB_SEGMENT, P1DB_HOLD + level * P1DB_SEGMENT + P1DB_EDGE]
        values += [amplitudes[level - 1], amplitudes[level]]
    envelope = np.interp(time, corners, values)
    vs = envelope * np.cos(2 * math.pi * TONE_HZ * time)
    terminals = {"gate1p": 0.7, "gate1n": 0.7, "drain1p": 1.0, "drain1n": 1.0,
                 "gate2p": 0.7, "gate2n": 0.7, "drain2p": 1.0, "drain2n": 1.0}
    terminals[swinging] = terminals[swinging] + 2 * vs
    if swinging.startswith("drain"):
        gate = swinging.replace("drain", "gate")
        terminals[gate] = terminals[gate] - vs
    rise = 1 - np.exp(-time / settle_s) if settle_s > 0 else 1.0
    columns = [("vs", vs), ("vout", rise * amplifier(vs / 2))]
    columns += [(name, np.broadcast_to(value, time.shape)) for name, value in terminals.items()]
    write_wrdata(folder / "p1db.dat", "time", time, columns)
    write_setup(folder / "p1db_setup.txt", {"tone_hz": TONE_HZ, "levels": len(levels_dbm), "hold_s": P1DB_HOLD,
                                             "segment_s": P1DB_SEGMENT, "window_s": P1DB_WINDOW})
    return folder


def tanh_one_db_dbm(gain, saturation):
    def ratio(drive):
        angle = np.arange(4096) * 2 * math.pi / 4096
        return 2 * np.mean(np.tanh(drive * np.sin(angle)) * np.sin(angle)) / drive

    low, high = 0.01, 3.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > 10 ** (-1 / 20) else (low, middle)
    amplitude = 2 * low * saturation / gain
    return 10 * math.log10(amplitude ** 2 / 800 / 1e-3)


LEVELS_DBM = list(np.arange(-45.0, -14.0, 1.5))


def test_p1db_of_tanh_amplifier(tmp_path):
    gain, saturation = 10 ** (15 / 20), 0.2
    p1db_case(tmp_path, lambda x: saturation * np.tanh(gain * x / saturation), LEVELS_DBM)
    figures = expect_pass("post_p1db.py", tmp_path)
    assert figures["gain_ss_db"] == pytest.approx(15.0, abs=0.02)
    assert figures["gain_db_0"] == figures["gain_ss_db"]
    assert figures["pin_dbm_3"] == pytest.approx(LEVELS_DBM[3], abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(tanh_one_db_dbm(gain, saturation), abs=0.2)


@pytest.mark.parametrize("swinging", ["drain1n", "drain2p"])
def test_p1db_drain_swing_at_the_compression_point(tmp_path, swinging):
    # the swinging drain peaks at 1 V plus twice the source amplitude, its gate falls by the amplitude
    gain, saturation = 10 ** (15 / 20), 0.2
    p1db_case(tmp_path, lambda x: saturation * np.tanh(gain * x / saturation), LEVELS_DBM, swinging)
    figures = expect_pass("post_p1db.py", tmp_path)
    amplitudes = [math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10)) for dbm in LEVELS_DBM]
    point = figures["ip1db_dbm"]
    assert figures["drain_peak_v"] == pytest.approx(np.interp(point, LEVELS_DBM, [1 + 2 * a for a in amplitudes]),
                                                     abs=2e-3)
    assert figures["drain_gate_peak_v"] == pytest.approx(
        np.interp(point, LEVELS_DBM, [0.3 + 3 * a for a in amplitudes]), abs=3e-3)
    assert figures["drain_peak_v_0"] == pytest.approx(1 + 2 * amplitudes[0], abs=1e-4)
    assert figures[f"drain_peak_v_{len(LEVELS_DBM) - 1}"] == pytest.approx(1 + 2 * amplitudes[-1], abs=2e-3)


def test_p1db_gate_swing_alone_moves_only_the_drain_gate_peak(tmp_path):
    gain, saturation = 10 ** (15 / 20), 0.2
    p1db_case(tmp_path, lambda x: saturation * np.tanh(gain * x / saturation), LEVELS_DBM, "gate2n")
    figures = expect_pass("post_p1db.py", tmp_path)
    assert figures["drain_peak_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["drain_gate_peak_v"] > 0.3


def test_p1db_of_cubic_amplifier(tmp_path):
    # a1 x - a3 x^3 has a fundamental gain of a1 (1 - 0.75 a3/a1 A^2), 1 dB down at A^2 = 0.14503 a1/a3
    a1, a3 = 4.0, 4000.0
    p1db_case(tmp_path, lambda x: a1 * x - a3 * x ** 3, list(np.arange(-50.0, -20.0, 1.0)))
    figures = expect_pass("post_p1db.py", tmp_path)
    drive = math.sqrt((1 - 10 ** (-1 / 20)) / 0.75 * a1 / a3)
    expected = 10 * math.log10((2 * drive) ** 2 / 800 / 1e-3)
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_p1db_without_compression_gives_bound(tmp_path):
    p1db_case(tmp_path, lambda x: 3 * x, [-40.0, -35.0, -30.0])
    done, figures = run_post("post_p1db.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "ip1db_dbm" not in figures
    assert figures["ip1db_above_dbm"] == pytest.approx(-30.0, abs=0.05)
    assert "lower bound" in done.stderr


def test_p1db_falling_levels_fail(tmp_path):
    p1db_case(tmp_path, lambda x: 3 * x, [-30.0, -35.0, -40.0])
    expect_fail("post_p1db.py", tmp_path)


@pytest.mark.parametrize("levels", [1, 2.5, 4])
def test_p1db_bad_level_count_fails(tmp_path, levels):
    p1db_case(tmp_path, lambda x: 3 * x, [-40.0, -35.0, -30.0])
    write_setup(tmp_path / "p1db_setup.txt", {"tone_hz": TONE_HZ, "levels": levels, "hold_s": P1DB_HOLD,
                                               "segment_s": P1DB_SEGMENT, "window_s": P1DB_WINDOW})
    expect_fail("post_p1db.py", tmp_path)


@pytest.mark.parametrize("window", [0.0, P1DB_SEGMENT, 2 * P1DB_SEGMENT])
def test_p1db_window_beyond_its_level_fails(tmp_path, window):
    p1db_case(tmp_path, lambda x: 3 * x, [-40.0, -35.0, -30.0])
    write_setup(tmp_path / "p1db_setup.txt", {"tone_hz": TONE_HZ, "levels": 3, "hold_s": P1DB_HOLD,
                                               "segment_s": P1DB_SEGMENT, "window_s": window})
    expect_fail("post_p1db.py", tmp_path)


def test_p1db_first_level_read_after_its_lead(tmp_path):
    # a cold start that settles with 0.12 ns: 12 cycles after one segment read 0.13 dB low, after two within 0.001 dB
    p1db_case(tmp_path, lambda x: 3 * x, [-40.0, -35.0, -30.0], settle_s=0.12e-9)
    figures = expect_pass("post_p1db.py", tmp_path)
    assert figures["gain_db_0"] == pytest.approx(20 * math.log10(3), abs=1e-3)

    wave = rf.load_wave(tmp_path / "p1db.dat", ("vs", "vout"))
    early = rf.tone_gain_db(wave["time"], wave["vs"], wave["vout"], TONE_HZ, P1DB_SEGMENT - P1DB_WINDOW, P1DB_SEGMENT)
    assert early == pytest.approx(20 * math.log10(3) - 0.131, abs=0.01)


def test_p1db_negative_lead_fails(tmp_path):
    p1db_case(tmp_path, lambda x: 3 * x, [-40.0, -35.0, -30.0])
    write_setup(tmp_path / "p1db_setup.txt", {"tone_hz": TONE_HZ, "levels": 3, "hold_s": -P1DB_SEGMENT,
                                               "segment_s": P1DB_SEGMENT, "window_s": P1DB_WINDOW})
    expect_fail("post_p1db.py", tmp_path)


def test_p1db_reads_each_level_at_its_own_end(tmp_path):
    # unequal steps: a window late or early by one level reads its neighbour
    levels = [-40.0, -30.0, -28.0, -20.0]
    p1db_case(tmp_path, lambda x: 3 * x, levels)
    figures = expect_pass("post_p1db.py", tmp_path)
    for level, dbm in enumerate(levels):
        assert figures[f"pin_dbm_{level}"] == pytest.approx(dbm, abs=0.05)


def test_compression_point_picks_first_fall():
    assert rf.compression_point([-30, -20, -10], [10.0, 9.5, 8.5]) == pytest.approx(-15.0)
    assert rf.compression_point([-30, -20, -10], [10.0, 8.0, 9.5]) == pytest.approx(-25.0)
    assert rf.compression_point([-30, -20, -10], [10.0, 9.5, 9.2]) is None


# broken inputs

def corrupt_setup(path, how, name):
    if how == "missing file":
        os.remove(path)
        return
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        key, value = line.split()
        if key == name:
            lines[index] = {"missing column": "",
                            "garbled number": f"{key} 2..0e-9",
                            "nan": f"{key} nan"}[how]
    Path(path).write_text("\n".join(lines) + "\n")


BREAKS = ["missing file", "missing column", "garbled number", "nan"]
TABLES = [
    ("post_sparam.py", sparam_case, "sparam_main.dat", "S_3_1"),
    ("post_sparam.py", sparam_case, "sparam_fine.dat", "S_4_2"),
    ("post_sparam.py", sparam_case, "drive_main.dat", "z_vdd"),
    ("post_sparam.py", sparam_case, "drive_fine.dat", "z_out_cc"),
    ("post_sparam.py", sparam_case, "drive_main.dat", "z_tap21"),
    ("post_sparam.py", sparam_case, "drive_fine.dat", "z_tap12"),
    ("post_noise.py", lambda folder: noise_case(folder, MAIN_HZ, np.full(MAIN_HZ.size, math.sqrt(KT0))),
     "noise.dat", "inoise_circuit"),
    ("post_tran.py", tran_case, "tran.dat", "vmid_cc"),
    ("post_tran.py", tran_case, "tran.dat", "code1"),
    ("post_tran.py", tran_case, "tran.dat", "vctrl"),
    ("post_tran.py", tran_case, "tran.dat", "tap4"),
    ("post_p1db.py", lambda folder: p1db_case(folder, lambda x: 3 * x, [-40.0, -35.0]), "p1db.dat", "vout"),
]
SETUPS = [
    ("post_tran.py", tran_case, "tran_setup.txt", "decay_after_s"),
    ("post_tran.py", tran_case, "tran_setup.txt", "hold_read_s"),
    ("post_tran.py", tran_case, "tran_setup.txt", "tap_tolerance_v"),
    ("post_p1db.py", lambda folder: p1db_case(folder, lambda x: 3 * x, [-40.0, -35.0]), "p1db_setup.txt",
     "window_s"),
    ("post_p1db.py", lambda folder: p1db_case(folder, lambda x: 3 * x, [-40.0, -35.0]), "p1db_setup.txt",
     "hold_s"),
]


@pytest.mark.parametrize("how", BREAKS)
@pytest.mark.parametrize("script, build, file_name, name", TABLES)
def test_broken_table_fails(tmp_path, script, build, file_name, name, how):
    build(tmp_path)
    corrupt(tmp_path / file_name, how, name)
    expect_fail(script, tmp_path)


@pytest.mark.parametrize("how", BREAKS)
@pytest.mark.parametrize("script, build, file_name, name", SETUPS)
def test_broken_setup_fails(tmp_path, script, build, file_name, name, how):
    build(tmp_path)
    corrupt_setup(tmp_path / file_name, how, name)
    expect_fail(script, tmp_path)


def test_real_column_where_complex_expected_fails(tmp_path):
    sparam_case(tmp_path)
    count = MAIN_HZ.size
    write_wrdata(tmp_path / "sparam_main.dat", "frequency", MAIN_HZ,
                 [(f"S_{i}_{j}", np.full(count, 0.1)) for i in range(1, 5) for j in range(1, 5)])
    expect_fail("post_sparam.py", tmp_path)


@pytest.mark.parametrize("script", ["post_sparam.py", "post_noise.py", "post_tran.py", "post_p1db.py"])
def test_no_run_folder_fails(tmp_path, script):
    done, _ = run_post(script, None)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_good_cases_pass(tmp_path):
    # the unbroken builds of the cases above must pass, or every failure test proves nothing
    for number, (script, build, _, _) in enumerate(TABLES + SETUPS):
        folder = tmp_path / str(number)
        folder.mkdir()
        build(folder)
        expect_pass(script, folder)
