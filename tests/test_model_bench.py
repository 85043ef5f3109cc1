import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import model  # noqa: E402
import write_model_params  # noqa: E402

TONE = 24.125e9
STEP = 0.55e-9


# compression curve

def test_rapp_fit_recovers_a_known_curve():
    levels = np.linspace(-30.0, -6.0, 7)
    gain = model.rapp_gain_db(levels, 18.0, 5.0, 1.7)
    fitted_gain, psat, smoothness, error = model.fit_rapp(levels, gain)
    assert fitted_gain == pytest.approx(18.0, abs=1e-4)
    assert psat == pytest.approx(5.0, abs=1e-4)
    assert smoothness == pytest.approx(1.7, abs=1e-4)
    assert np.max(np.abs(error)) < 1e-6


def test_rapp_fit_of_a_sharp_curve():
    levels = np.linspace(-20.0, 2.0, 8)
    gain = model.rapp_gain_db(levels, 12.0, 10.0, 4.0)
    fitted_gain, psat, smoothness, _ = model.fit_rapp(levels, gain)
    assert (fitted_gain, psat, smoothness) == pytest.approx((12.0, 10.0, 4.0), abs=1e-3)


def test_p1db_of_the_curve():
    # smoothness 1: (1 + r)^-1/2 = 10^-1/20 gives r = 10^0.1 - 1, the input 1 dB point lies at
    # psat - gain + 10 log10(10^0.1 - 1) = 5 - 18 - 5.8683 dBm
    assert model.rapp_p1db_dbm(18.0, 5.0, 1.0) == pytest.approx(-18.868253, abs=1e-5)
    point = model.rapp_p1db_dbm(18.0, 5.0, 1.7)
    assert model.rapp_gain_db(point, 18.0, 5.0, 1.7) == pytest.approx(17.0, abs=1e-9)


def test_ampm_fit_recovers_offset_and_sign():
    levels = np.linspace(-30.0, -6.0, 7)
    shape = model.rapp_shape(levels, 18.0, 5.0, 1.7)
    for ampm in (8.0, -8.0):
        phase = 135.0 + ampm * shape / (1.0 + shape)
        offset, fitted, error = model.fit_ampm(levels, phase, 18.0, 5.0, 1.7)
        assert offset == pytest.approx(135.0, abs=1e-9)
        assert fitted == pytest.approx(ampm, abs=1e-9)
        assert np.max(np.abs(error)) < 1e-9


def test_compression_figures():
    levels = np.linspace(-25.0, -7.0, 7)
    gain = model.rapp_gain_db(levels, 18.0, 5.0, 1.5)
    shape = model.rapp_shape(levels, 18.0, 5.0, 1.5)
    fitted = model.fit_compression(levels, gain, 135.0 + 7.0 * shape / (1.0 + shape))
    assert fitted["ip1db_dbm"] == pytest.approx(model.rapp_p1db_dbm(18.0, 5.0, 1.5), abs=1e-4)
    # the transistors' own point is interpolated in dB between levels 3 dB apart
    assert fitted["ip1db_measured_dbm"] == pytest.approx(fitted["ip1db_dbm"], abs=0.2)
    assert fitted["ampm_deg"] == pytest.approx(7.0, abs=1e-4)


def test_sweep_short_of_compression_fails():
    levels = np.linspace(-35.0, -20.0, 7)
    with pytest.raises(model.ModelError):
        model.fit_compression(levels, model.rapp_gain_db(levels, 18.0, 5.0, 1.5), np.zeros(7))


def test_sweep_starting_in_compression_fails():
    levels = np.linspace(-10.0, 2.0, 7)
    with pytest.raises(model.ModelError):
        model.fit_compression(levels, model.rapp_gain_db(levels, 18.0, 5.0, 1.5), np.zeros(7))


def test_levels_follow_the_gain():
    levels = model.input_levels(18.0)
    assert levels[0] == pytest.approx(model.OUTPUT_LEVELS_DBM[0] - 18.0)
    assert model.input_levels(8.0)[3] - levels[3] == pytest.approx(10.0)
    assert model.level_lines([-24.0, -19.5])[1] == ".param level_1 = -19.500000"


# transient steps

def write_steps(folder, gains_db, phases_deg, early_gain_db=None, setup=True):
    """A stepped tone as the tran deck writes it; early_gain_db is the gain in the first half of each step."""
    time = np.arange(0.0, len(gains_db) * STEP + 1e-15, 0.25e-12)
    step = np.clip(np.ceil(time / STEP - 1e-9).astype(int) - 1, 0, len(gains_db) - 1)
    amplitude = np.array([0.02 * 1.5 ** index for index in range(len(gains_db))])[step]
    gain = 10.0 ** (np.asarray(gains_db)[step] / 20.0)
    if early_gain_db is not None:
        early = time - step * STEP < STEP / 2
        gain[early] = 10.0 ** (early_gain_db / 20.0)
    phase = np.radians(np.asarray(phases_deg)[step])
    source = amplitude * np.sin(2 * math.pi * TONE * time)
    output = amplitude / 2 * gain * np.sin(2 * math.pi * TONE * time + phase)
    lines = [" time vs vout"] + [f" {t:.12e} {s:.12e} {o:.12e}" for t, s, o in zip(time, source, output)]
    (folder / "model_tran.dat").write_text("\n".join(lines) + "\n")
    if setup:
        (folder / "model_tran_setup.txt").write_text(
            f"tone_hz 24.125e9\nstep_s {STEP}\nwindow_cycles 6\nlevels {len(gains_db)}\n")


GAINS = [18.0, 17.8, 17.3, 16.5, 15.2, 13.7, 12.0]
PHASES = [135.0, 135.4, 136.0, 137.0, 138.5, 140.5, 143.0]


def test_steps_read_back(tmp_path):
    write_steps(tmp_path, GAINS, PHASES)
    input_dbm, gain_db, phase_deg = model.measure_levels(tmp_path)
    expected = [10 * math.log10((0.02 * 1.5 ** index) ** 2 / 800 / 1e-3) for index in range(7)]
    assert input_dbm == pytest.approx(expected, abs=2e-3)
    assert gain_db == pytest.approx(GAINS, abs=1e-3)
    assert phase_deg == pytest.approx(PHASES, abs=0.01)


def test_steps_read_at_their_end(tmp_path):
    write_steps(tmp_path, GAINS, PHASES, early_gain_db=0.0)
    _, gain_db, _ = model.measure_levels(tmp_path)
    assert gain_db == pytest.approx(GAINS, abs=1e-3)


def test_steps_without_setup_fail(tmp_path):
    write_steps(tmp_path, GAINS, PHASES, setup=False)
    with pytest.raises(model.DataError):
        model.measure_levels(tmp_path)


def test_garbled_steps_fail(tmp_path):
    write_steps(tmp_path, GAINS, PHASES)
    path = tmp_path / "model_tran.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.DataError):
        model.measure_levels(tmp_path)


def test_unfinished_transient_fails(tmp_path):
    write_steps(tmp_path, GAINS, PHASES)
    path = tmp_path / "model_tran.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    with pytest.raises(model.rf.MeasureError):
        model.measure_levels(tmp_path)


# ac runs

def test_ac_of_the_typical_run():
    ac = model.read_ac(CASES / "model_ac_typical")
    assert model.rf.db20(ac[3][0]) == pytest.approx(18.1994, abs=1e-3)
    assert math.degrees(np.angle(ac[3][0])) == pytest.approx(135.158, abs=1e-2)
    assert model.rf.db20(ac[3][1]) == pytest.approx(-70.023, abs=1e-2)
    assert model.rf.db20(ac[0][0]) > model.rf.db20(ac[7][0]) + 5


def write_ac(folder, s):
    names = " ".join(f"{name} {name}" for name in model.AC_NAMES)
    values = " ".join(f"{s[name].real!r} {s[name].imag!r}" for name in model.AC_NAMES)
    for code in model.CODES:
        (folder / f"model_ac_{code}.dat").write_text(f" frequency {names}\n 2.4125000000e+10 {values}\n")


def test_ac_mixed_mode_signs(tmp_path):
    s = {name: 0j for name in model.AC_NAMES}
    s.update(S_3_1=1 + 1j, S_3_2=-1 - 1j, S_4_1=-1 - 1j, S_4_2=1 + 1j, S_1_3=0.01j, S_2_4=0.01j)
    write_ac(tmp_path, s)
    s21, s12 = model.read_ac(tmp_path)[5]
    assert s21 == pytest.approx(2 + 2j)
    assert s12 == pytest.approx(0.01j)


@pytest.mark.parametrize("how", ["missing file", "garbled number", "other frequency"])
def test_broken_ac_fails(tmp_path, how):
    for path in (CASES / "model_ac_typical").iterdir():
        shutil.copy(path, tmp_path)
    path = tmp_path / "model_ac_6.dat"
    if how == "missing file":
        path.unlink()
    elif how == "garbled number":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    else:
        path.write_text(path.read_text().replace("2.4125000000e+10", "2.4000000000e+10"))
    with pytest.raises((model.DataError, model.rf.MeasureError)):
        model.read_ac(tmp_path)


def test_phase_unwrapped_across_180_degrees():
    values = {}
    for code in model.CODES:
        centre = 170.0 + 4.0 * code
        for point, offset in (((1.2, 27), 0.0), ((1.08, -40), 8.0)):
            values[(code, point)] = np.exp(1j * math.radians(centre + offset))
    # code 3 sits at 182 degrees and reads as -178, its neighbours follow it on their way across 180
    degrees = model.unwrapped_degrees(values, 3)
    for code in model.CODES:
        assert degrees[(code, (1.2, 27))] == pytest.approx(-178.0 + 4.0 * (code - 3))
        assert degrees[(code, (1.08, -40))] == pytest.approx(-170.0 + 4.0 * (code - 3))


# comparison

def test_largest_error_in_both_orders():
    reference = {"a": 10.0, "b": 10.0}
    assert model.largest_error({"a": 13.0, "b": 9.0}, reference) == (pytest.approx(3.0), "a")
    assert model.largest_error({"a": 9.0, "b": 13.0}, reference) == (pytest.approx(3.0), "b")
    assert model.largest_error({"a": 7.0, "b": 11.0}, reference) == (pytest.approx(3.0), "a")


def test_largest_error_folds_degrees():
    assert model.largest_error({"a": 179.0}, {"a": -179.0}, wrap=True)[0] == pytest.approx(2.0)
    assert model.largest_error({"a": 179.0}, {"a": -179.0})[0] == pytest.approx(358.0)


def test_largest_error_needs_every_point():
    with pytest.raises(model.ModelError):
        model.largest_error({"a": 1.0}, {"a": 1.0, "b": 2.0})
    with pytest.raises(model.ModelError):
        model.largest_error({}, {})


def test_point_labels():
    assert model.point_label(1.08, -40) == "1v08_m40c"
    assert model.point_label(1.2, 125) == "1v20_125c"


# the model through the bench's own queries

def test_model_interpolates_a_known_quadratic(tmp_path):
    small = 1e-6
    queries = [(3, 1.14, 0.0, complex(small, 0), complex(0, small)),
               (6, 1.26, 80.0, complex(0, small), complex(small, 0))]
    answers = model.run_model(tmp_path, CASES / "model_params.txt", queries)
    for (code, vdd, temperature, a1, a2), (b2, b1) in zip(queries, answers):
        assert model.rf.db20(b2 / a1) == pytest.approx(write_model_params.s21_db(code, vdd, temperature), abs=1e-6)
        assert math.degrees(np.angle(b2 / a1)) == pytest.approx(
            write_model_params.s21_deg(code, vdd, temperature), abs=1e-6)
        assert model.rf.db20(b1 / a2) == pytest.approx(write_model_params.s12_db(code, vdd, temperature), abs=1e-6)


def test_model_p1db_from_its_answers(tmp_path):
    levels = np.arange(-40.0, 0.0, 0.05)
    queries = [(3, 1.2, 27.0, complex(model.wave(level), 0), 0j) for level in levels]
    answers = model.run_model(tmp_path, CASES / "model_params.txt", queries)
    gain = [model.rf.db20(b2 / a1) for (_, _, _, a1, _), (b2, _) in zip(queries, answers)]
    assert model.model_p1db_dbm(levels, gain) == pytest.approx(model.rapp_p1db_dbm(17.0, 5.0, 1.5), abs=2e-3)


def test_model_without_compression_fails():
    levels = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(model.ModelError):
        model.model_p1db_dbm(levels, np.full(levels.size, 17.0))


def test_model_with_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, tmp_path / "none.txt", [(3, 1.2, 27.0, 1e-6 + 0j, 0j)])


def test_parameter_file_reads_in_the_model(tmp_path):
    s21 = {(code, point): (20.0 - code, 130.0) for code in model.CODES for point in model.GRID_POINTS}
    s12 = {(code, point): (-60.0, -30.0 - code) for code in model.CODES for point in model.GRID_POINTS}
    curves = {point: (5.0, 1.5, 6.0) for point in model.GRID_POINTS}
    path = tmp_path / "params.txt"
    path.write_text(model.params_text("tt", 3, s21, s12, curves, "test"))
    answers = model.run_model(tmp_path, path, [(2, 1.2, 27.0, 1e-6 + 0j, 1e-6 + 0j)])
    b2, b1 = answers[0]
    assert model.rf.db20(b2 / 1e-6) == pytest.approx(18.0, abs=1e-6)
    assert math.degrees(np.angle(b1 / 1e-6)) == pytest.approx(-32.0, abs=1e-6)

    path.write_text(path.read_text().replace("s12 7 1.32 125", "s12 7 1.32 12"))
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, path, [(2, 1.2, 27.0, 1e-6 + 0j, 1e-6 + 0j)])


# the committed parameter file against the transistors

def transistors(offsets):
    """Transistor S21 and S12 at two points, the known file's values moved by offsets {key: (dB S21, dB S12)}."""
    s21, s12 = {}, {}
    for code, (vdd, temperature) in ((3, (1.14, 0.0)), (6, (1.2, 27.0))):
        extra21, extra12 = offsets.get((code, (vdd, temperature)), (0.0, 0.0))
        angle21 = math.radians(write_model_params.s21_deg(code, vdd, temperature))
        angle12 = math.radians(write_model_params.s12_deg(code, vdd, temperature))
        s21[(code, (vdd, temperature))] = 10 ** ((write_model_params.s21_db(code, vdd, temperature) + extra21) / 20) \
            * np.exp(1j * angle21)
        s12[(code, (vdd, temperature))] = 10 ** ((write_model_params.s12_db(code, vdd, temperature) + extra12) / 20) \
            * np.exp(1j * angle12)
    return s21, s12


def test_shipped_agreement_of_a_known_file(tmp_path):
    s21, s12 = transistors({(3, (1.14, 0.0)): (-2.0, 0.5), (6, (1.2, 27.0)): (0.7, -1.5)})
    (s21_error, s21_key), (s12_error, s12_key) = model.shipped_agreement(tmp_path, CASES / "model_params.txt",
                                                                         s21, s12)
    assert s21_error == pytest.approx(2.0, abs=1e-6)
    assert s21_key == (3, (1.14, 0.0))
    assert s12_error == pytest.approx(1.5, abs=1e-6)
    assert s12_key == (6, (1.2, 27.0))


def test_shipped_agreement_picks_the_worst_in_both_orders(tmp_path):
    s21, s12 = transistors({(3, (1.14, 0.0)): (0.4, 0.0), (6, (1.2, 27.0)): (-1.1, 0.0)})
    (error, key), _ = model.shipped_agreement(tmp_path, CASES / "model_params.txt", s21, s12)
    assert (error, key) == (pytest.approx(1.1, abs=1e-6), (6, (1.2, 27.0)))
    s21, s12 = transistors({(3, (1.14, 0.0)): (1.1, 0.0), (6, (1.2, 27.0)): (-0.4, 0.0)})
    (error, key), _ = model.shipped_agreement(tmp_path, CASES / "model_params.txt", s21, s12)
    assert (error, key) == (pytest.approx(1.1, abs=1e-6), (3, (1.14, 0.0)))


def test_shipped_file_of_every_corner_is_committed():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert model.shipped_params(corner).name == f"unavar_params_{corner}.txt"
    with pytest.raises(model.ModelError):
        model.shipped_params("unknown")


def test_shipped_agreement_on_a_garbled_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text((CASES / "model_params.txt").read_text().replace("s21 4 1.2 27", "s21 4 1.2 2x7"))
    s21, s12 = transistors({})
    with pytest.raises(model.ModelError):
        model.shipped_agreement(tmp_path / "run", path, s21, s12)
