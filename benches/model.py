import concurrent.futures
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import rfmeasure as rf
import trim
from ngdata import DataError
from netlist_bench import BenchError, environment, simulate, write_deck
from trim import point_header, point_name, read_table

ROOT = Path(__file__).resolve().parents[1]
AC_DECK = ROOT / "benches" / "model_ac.sp"
TRAN_DECK = ROOT / "benches" / "model_tran.sp"
QUERY_BENCH = ROOT / "benches" / "model_query.sv"
MODEL = ROOT / "model" / "unavar_model.sv"
PARAMS_DIR = ROOT / "model" / "params"
PARAMS_FILE = "unavar_params.txt"

SUPPLIES = trim.SUPPLIES
TEMPERATURES = trim.TEMPERATURES
CODES = trim.CODES
JOBS = trim.JOBS
GRID_POINTS = tuple((vdd, temperature) for vdd in SUPPLIES for temperature in TEMPERATURES)

# between the grid points in both axes, so the comparison measures the interpolation
CHECK_POINTS = ((1.14, 0), (1.26, 80), (1.14, 80), (1.26, 0))

# small-signal output power of each step (input level plus the table code's S21 at that point)
# the output stage sets the compression, so these give about 0.1 to 5 dB of compression at any point
OUTPUT_LEVELS_DBM = (-6.0, -1.0, 1.5, 3.5, 5.5, 7.5, 9.5)

# 1 pW waves for the small-signal queries, far below any compression of the amplifier
SMALL_WAVE = 1e-6

# input sweep of the model's own compression queries
SWEEP_DBM = np.arange(-45.0, 10.0 + 1e-9, 0.05)

AC_NAMES = ("S_3_1", "S_3_2", "S_4_1", "S_4_2", "S_1_3", "S_1_4", "S_2_3", "S_2_4")
TRAN_SETUP_KEYS = ("tone_hz", "step_s", "window_cycles", "levels")


class ModelError(Exception):
    pass


# ac results

def read_ac(folder):
    """Return {code: (S21, S12)} of the differential mode at 24.125 GHz from an ac run's folder."""
    result = {}
    for code in CODES:
        path = str(Path(folder) / f"model_ac_{code}.dat")
        table = rf.load_table(path, real=("frequency",), complex_=AC_NAMES)
        index = rf.grid_index(table["frequency"], rf.CENTRE_HZ, path)
        s = {name: table[name][index] for name in AC_NAMES}
        s21 = (s["S_3_1"] - s["S_3_2"] - s["S_4_1"] + s["S_4_2"]) / 2
        s12 = (s["S_1_3"] - s["S_1_4"] - s["S_2_3"] + s["S_2_4"]) / 2
        result[code] = (complex(s21), complex(s12))
    return result


def unwrapped_degrees(values, table_code):
    """Degrees of {(code, point): complex}, each on the branch of its code's centre value.

    The centre values of the codes are unwrapped in code order from the table code's own.
    """
    centre = (1.2, 27)
    reference = {}
    for code in sorted(CODES, key=lambda code: abs(code - table_code)):
        near = code + 1 if code < table_code else code - 1
        base = 0.0 if code == table_code else reference[near]
        angle = math.degrees(np.angle(values[(code, centre)]))
        reference[code] = angle - 360.0 * round((angle - base) / 360.0)
    result = {}
    for (code, point), value in values.items():
        angle = math.degrees(np.angle(value))
        result[(code, point)] = angle - 360.0 * round((angle - reference[code]) / 360.0)
    return result


# compression

def input_levels(s21_db):
    return [level - s21_db for level in OUTPUT_LEVELS_DBM]


def level_lines(levels):
    return [f".param level_{index} = {level:.6f}" for index, level in enumerate(levels)]


def measure_levels(folder):
    """Available input power (dBm), gain (dB) and phase (degrees) at the end of each step of a tran run."""
    setup_path = str(Path(folder) / "model_tran_setup.txt")
    setup = rf.read_setup(setup_path, TRAN_SETUP_KEYS)
    levels = setup["levels"]
    cycles = setup["window_cycles"]
    if levels != int(levels) or levels < 4:
        raise ModelError(f"{setup_path}: levels must be a whole number of at least 4")
    if cycles != int(cycles) or cycles < 1:
        raise ModelError(f"{setup_path}: window_cycles must be a whole number")
    tone = setup["tone_hz"]
    step = setup["step_s"]
    path = str(Path(folder) / "model_tran.dat")
    wave = rf.load_wave(path, ("vs", "vout"))
    input_dbm, gain_db, phase_deg = [], [], []
    for level in range(int(levels)):
        stop = (level + 1) * step
        start = stop - cycles / tone
        drive = rf.tone_phasor(wave["time"], wave["vs"], tone, start, stop)
        response = rf.tone_phasor(wave["time"], wave["vout"], tone, start, stop)
        if abs(drive) == 0 or abs(response) == 0:
            raise ModelError(f"{path}: step {level} carries no tone")
        input_dbm.append(float(rf.available_power_dbm(abs(drive))))
        gain_db.append(float(rf.db20(2.0 * abs(response) / abs(drive))))
        phase_deg.append(math.degrees(np.angle(response / drive)))
    if np.any(np.diff(input_dbm) <= 0):
        raise ModelError(f"{path}: the input levels do not rise")
    return np.array(input_dbm), np.array(gain_db), np.unwrap(np.radians(phase_deg)) * 180.0 / math.pi


def rapp_shape(input_dbm, gain_db, psat_dbm, smoothness):
    """(output over saturation)^2p of the small-signal output, Rapp's AM-AM curve being (1 + r)^(-1/2p)."""
    power_ratio = 10.0 ** ((np.asarray(input_dbm) + gain_db - psat_dbm) / 10.0)
    return power_ratio ** smoothness


def rapp_gain_db(input_dbm, gain_db, psat_dbm, smoothness):
    return gain_db - 10.0 / smoothness * np.log10(1.0 + rapp_shape(input_dbm, gain_db, psat_dbm, smoothness))


def rapp_p1db_dbm(gain_db, psat_dbm, smoothness):
    """Input power at which Rapp's curve is 1 dB below its small-signal gain."""
    return psat_dbm - gain_db + 10.0 / smoothness * math.log10(10.0 ** (smoothness / 10.0) - 1.0)


def fit_rapp(input_dbm, gain_db):
    """Least-squares Rapp curve in dB: small-signal gain, saturated output (dBm) and smoothness."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 4 or input_dbm.size != gain_db.size:
        raise ModelError("a Rapp fit needs at least four levels")

    def residual(theta):
        return rapp_gain_db(input_dbm, theta[0], theta[1], math.exp(theta[2])) - gain_db

    # coarse grid first, so that the refinement starts in the right valley
    best = None
    top = input_dbm[-1] + gain_db[0]
    for smoothness in np.exp(np.linspace(math.log(0.3), math.log(8.0), 40)):
        for psat in np.arange(top - 15.0, top + 15.0, 0.25):
            theta = np.array([gain_db[0], psat, math.log(smoothness)])
            cost = float(np.sum(residual(theta) ** 2))
            if best is None or cost < best[0]:
                best = (cost, theta)

    # levenberg-marquardt
    cost, theta = best
    damping = 1e-3
    for _ in range(500):
        error = residual(theta)
        jacobian = np.empty((input_dbm.size, 3))
        for index in range(3):
            delta = np.zeros(3)
            delta[index] = 1e-6
            jacobian[:, index] = (residual(theta + delta) - residual(theta - delta)) / 2e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = theta + step
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            theta, cost = trial, trial_cost
            damping = max(damping / 3.0, 1e-12)
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 4.0
            if damping > 1e12:
                break
    gain, psat, smoothness = float(theta[0]), float(theta[1]), math.exp(float(theta[2]))
    if not all(math.isfinite(value) for value in (gain, psat, smoothness)):
        raise ModelError("the Rapp fit did not converge")
    return gain, psat, smoothness, residual(theta)


def fit_ampm(input_dbm, phase_deg, gain_db, psat_dbm, smoothness):
    """Phase offset and AM-PM (degrees at saturation) of phase = offset + ampm r / (1 + r)."""
    shape = rapp_shape(input_dbm, gain_db, psat_dbm, smoothness)
    basis = np.column_stack([np.ones_like(shape), shape / (1.0 + shape)])
    solution, *_ = np.linalg.lstsq(basis, np.asarray(phase_deg, dtype=float), rcond=None)
    return float(solution[0]), float(solution[1]), basis @ solution - phase_deg


def fit_compression(input_dbm, gain_db, phase_deg):
    """Rapp and AM-PM parameters of one transient, with the transistors' own P1dB and the fit's errors."""
    gain, psat, smoothness, gain_error = fit_rapp(input_dbm, gain_db)
    offset, ampm, phase_error = fit_ampm(input_dbm, phase_deg, gain, psat, smoothness)
    if gain - gain_db[0] > 0.5:
        raise ModelError(f"the gain at {input_dbm[0]:.1f} dBm is already {gain - gain_db[0]:.2f} dB compressed, "
                         "so the sweep starts too high")
    if gain_db[-1] > gain - 1.0:
        raise ModelError(f"the gain falls only {gain - gain_db[-1]:.2f} dB by {input_dbm[-1]:.1f} dBm, "
                         "so the sweep does not reach the 1 dB compression point")
    measured = rf.compression_point(input_dbm, gain_db, drop_db=1.0 - (gain - gain_db[0]))
    return {
        "gain_db": gain,
        "psat_dbm": psat,
        "smoothness": smoothness,
        "ampm_deg": ampm,
        "phase_deg": offset,
        "ip1db_dbm": rapp_p1db_dbm(gain, psat, smoothness),
        "ip1db_measured_dbm": measured,
        "gain_error_db": float(np.max(np.abs(gain_error))),
        "phase_error_deg": float(np.max(np.abs(phase_error))),
    }


# parameter file

def params_text(corner, table_code, s21, s12, compression, source):
    """The model's parameter file.

    s21 and s12 map (code, (vdd, temp)) to (dB, degrees), compression maps (vdd, temp) to
    (psat dBm, smoothness, AM-PM degrees).
    """
    lines = [f"# generated by benches/model.py, {source}",
             "unavar_model_params 1",
             f"corner {corner}",
             f"table_code {table_code}",
             "supplies " + " ".join(f"{vdd:g}" for vdd in SUPPLIES),
             "temperatures " + " ".join(f"{temperature:g}" for temperature in TEMPERATURES)]
    for name, values in (("s21", s21), ("s12", s12)):
        for code in CODES:
            for vdd, temperature in GRID_POINTS:
                db, degrees = values[(code, (vdd, temperature))]
                lines.append(f"{name} {code} {vdd:g} {temperature:g} {db:.6f} {degrees:.4f}")
    for vdd, temperature in GRID_POINTS:
        psat, smoothness, ampm = compression[(vdd, temperature)]
        lines.append(f"compression {vdd:g} {temperature:g} {psat:.6f} {smoothness:.6f} {ampm:.4f}")
    return "\n".join(lines) + "\n"


# the model in icarus

def run_model(folder, params, queries):
    """Answers (b2, b1 as complex) of the model to queries of (code, vdd, temp, a1, a2)."""
    folder = Path(folder)
    program = folder / "model_query.vvp"
    query_path = folder / "model_queries.txt"
    answer_path = folder / "model_answers.txt"
    query_path.write_text("".join(
        f"{code} {vdd!r} {temperature!r} {a1.real!r} {a1.imag!r} {a2.real!r} {a2.imag!r}\n"
        for code, vdd, temperature, a1, a2 in queries))
    if answer_path.exists():
        answer_path.unlink()
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(QUERY_BENCH)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog: {done.stderr.strip() or done.stdout.strip()}")
    with open(folder / "model_query.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(program), f"+unavar_params={params}", f"+queries={query_path}",
                               f"+answers={answer_path}"], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise ModelError(f"vvp exited with {done.returncode}, see {folder / 'model_query.log'}")
    try:
        lines = answer_path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{answer_path}: {error.strerror}") from None
    if len(lines) != len(queries):
        raise ModelError(f"{answer_path}: {len(lines)} answers to {len(queries)} queries")
    answers = []
    for number, line in enumerate(lines, start=1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ModelError(f"{answer_path}:{number}: a field is not a number") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{answer_path}:{number}: expected four finite numbers")
        answers.append((complex(values[0], values[1]), complex(values[2], values[3])))
    return answers


# comparison

def db_of(values, points):
    return {key: float(rf.db20(value)) for key, value in values.items() if key[1] in points}


def small_queries(keys):
    """Small-signal queries of the model at each (code, (vdd, temp)) of keys, a1 real and a2 imaginary."""
    return [(code, vdd, temperature, complex(SMALL_WAVE, 0.0), complex(0.0, SMALL_WAVE))
            for code, (vdd, temperature) in keys]


def small_answers(queries, answers):
    """The model's S21 and S12 as {(code, (vdd, temp)): complex} from the answers to small_queries."""
    s21, s12 = {}, {}
    for (code, vdd, temperature, a1, a2), (b2, b1) in zip(queries, answers):
        s21[(code, (vdd, temperature))] = b2 / a1
        s12[(code, (vdd, temperature))] = b1 / a2
    return s21, s12


def shipped_params(corner):
    """The committed parameter file of a corner in model/params, which must exist."""
    path = PARAMS_DIR / f"unavar_params_{corner}.txt"
    if not path.is_file():
        raise ModelError(f"{path}: no committed parameter file for corner {corner}")
    return path


def shipped_agreement(folder, params, s21, s12):
    """Largest S21 and S12 distance in dB, with its key, of the model on params from the transistors.

    s21 and s12 map (code, (vdd, temp)) to the transistors' complex values, and every key is compared.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    queries = small_queries(s21)
    model_s21, model_s12 = small_answers(queries, run_model(folder, params, queries))
    points = {point for _, point in s21}
    return (largest_error(db_of(model_s21, points), db_of(s21, points)),
            largest_error(db_of(model_s12, points), db_of(s12, points)))


def largest_error(model, reference, wrap=False):
    """Largest |model - reference| over the keys of reference and its key; wrap folds degrees into +-180."""
    missing = [key for key in reference if key not in model]
    if missing or not reference:
        raise ModelError(f"the model has no value at {missing[0] if missing else 'any point'}")
    worst = None
    for key in reference:
        difference = model[key] - reference[key]
        if wrap:
            difference = (difference + 180.0) % 360.0 - 180.0
        if worst is None or abs(difference) > worst[0]:
            worst = (abs(difference), key)
    return worst


def model_p1db_dbm(input_dbm, gain_db):
    """First input level at which the gain is 1 dB below its value at the lowest level, interpolated."""
    point = rf.compression_point(input_dbm, gain_db)
    if point is None:
        raise ModelError(f"the model's gain never falls 1 dB up to {input_dbm[-1]:.1f} dBm")
    return point


def point_label(vdd, temperature):
    sign = "m" if temperature < 0 else ""
    return f"{vdd:.2f}".replace(".", "v") + f"_{sign}{abs(temperature):g}c"


def wave(dbm):
    return math.sqrt(1e-3 * 10.0 ** (dbm / 10.0))


# bench

def jobs():
    """Parallel ngspice runs: JOBS, or fewer from MODEL_JOBS for a sweep that shares the machine."""
    text = os.environ.get("MODEL_JOBS", str(JOBS))
    if not text.isdigit() or not 1 <= int(text) <= JOBS:
        raise ModelError(f"MODEL_JOBS is {text!r}, not a whole number from 1 to {JOBS}")
    return int(text)


def run_jobs(folder, header_text, netlist, table_code, tran_codes):
    """The ac runs at every grid and check point and a transient for each of tran_codes at every grid point.

    Returns the ac results {point: {code: (S21, S12)}} and the fitted compression {(code, point): fit}.
    """
    def ac_folder(point):
        return folder / "ac" / point_name(*point)

    def tran_folder(code, point):
        return folder / "tran" / f"code_{code}" / point_name(*point)

    for point in GRID_POINTS + CHECK_POINTS:
        write_deck(ac_folder(point), AC_DECK, point_header(header_text, *point, table_code), netlist)

    ac = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        try:
            grid = {pool.submit(simulate, ac_folder(point)): point for point in GRID_POINTS}
            trans = []

            # each transient starts once its point's ac run has given its code's gain
            for future in concurrent.futures.as_completed(grid):
                point = grid[future]
                future.result()
                ac[point] = read_ac(ac_folder(point))
                for code in tran_codes:
                    levels = input_levels(float(rf.db20(ac[point][code][0])))
                    header = point_header(header_text, *point, code) + level_lines(levels)
                    write_deck(tran_folder(code, point), TRAN_DECK, header, netlist)
                    trans.append(pool.submit(simulate, tran_folder(code, point)))

            checks = [pool.submit(simulate, ac_folder(point)) for point in CHECK_POINTS]
            for future in concurrent.futures.as_completed(trans + checks):
                future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    for point in CHECK_POINTS:
        ac[point] = read_ac(ac_folder(point))
    compression = {(code, point): fit_compression(*measure_levels(tran_folder(code, point)))
                   for code in tran_codes for point in GRID_POINTS}
    return ac, compression


def figures(folder, corner, table_code, ac, compression):
    """Figures of the model against the transistors, the model's parameters written into folder on the way."""
    s21 = {(code, point): ac[point][code][0] for point in ac for code in CODES}
    s12 = {(code, point): ac[point][code][1] for point in ac for code in CODES}
    s21_deg = unwrapped_degrees(s21, table_code)
    s12_deg = unwrapped_degrees(s12, table_code)

    # parameters, with the saturation moved by the ac gain's distance from the transient's own so that
    # the model compresses at the transistors' input level
    table = {}
    for name, values, degrees in (("s21", s21, s21_deg), ("s12", s12, s12_deg)):
        table[name] = {key: (float(rf.db20(values[key])), degrees[key]) for key in values if key[1] in GRID_POINTS}
    curves = {}
    for point in GRID_POINTS:
        fitted = compression[(table_code, point)]
        shift = table["s21"][(table_code, point)][0] - fitted["gain_db"]
        curves[point] = (fitted["psat_dbm"] + shift, fitted["smoothness"], fitted["ampm_deg"])
    params = folder / PARAMS_FILE
    params.write_text(params_text(corner, table_code, table["s21"], table["s12"], curves,
                                  f"the model bench of signoff/unavar.toml, at corner {corner} "
                                  "from the extracted core between the schematic transformers, reference and ladder"))

    # the model at every code and point in small signal, then over a power sweep at the table code
    queries = small_queries(s21)
    swept = sorted({code for code, _ in compression})
    sweep = [(code, vdd, temperature, complex(wave(level), 0.0), 0j)
             for code in swept for vdd, temperature in GRID_POINTS for level in SWEEP_DBM]
    answers = run_model(folder, params, queries + sweep)
    model_s21, model_s12 = small_answers(queries, answers)

    def degrees_of(values, points):
        return {key: math.degrees(np.angle(value)) for key, value in values.items() if key[1] in points}

    s21_error, s21_worst = largest_error(db_of(model_s21, CHECK_POINTS), db_of(s21, CHECK_POINTS))
    phase_error, _ = largest_error(degrees_of(model_s21, CHECK_POINTS), degrees_of(s21, CHECK_POINTS), wrap=True)
    s12_error, _ = largest_error(db_of(model_s12, CHECK_POINTS), db_of(s12, CHECK_POINTS))
    grid_error, _ = largest_error(db_of(model_s21, GRID_POINTS), db_of(s21, GRID_POINTS))
    table_s21 = [value for (code, _), value in db_of(model_s21, GRID_POINTS + CHECK_POINTS).items()
                 if code == table_code]

    result = [
        ("s21_error_db", s21_error),
        ("s21_error_code", s21_worst[0]),
        ("s21_error_vdd", s21_worst[1][0]),
        ("s21_error_temp", s21_worst[1][1]),
        ("s21_phase_error_deg", phase_error),
        ("s12_error_db", s12_error),
        ("s21_grid_error_db", grid_error),
        ("s21_min_db", min(table_s21)),
        ("s21_typ_db", db_of(model_s21, ((1.2, 27),))[(table_code, (1.2, 27))]),
        ("table_code", table_code),
    ]

    # the parameter file that the IP ships for this corner, against the same transistor runs
    (shipped_s21, shipped_worst), (shipped_s12, _) = shipped_agreement(
        folder / "shipped", shipped_params(corner), s21, s12)
    result += [
        ("shipped_s21_error_db", shipped_s21),
        ("shipped_s21_error_code", shipped_worst[0]),
        ("shipped_s21_error_vdd", shipped_worst[1][0]),
        ("shipped_s21_error_temp", shipped_worst[1][1]),
        ("shipped_s12_error_db", shipped_s12),
    ]

    # compression: the model's own P1dB from its answers, against the transistors'
    answers_sweep = answers[len(queries):]
    model_p1db = {}
    for index, key in enumerate((code, point) for code in swept for point in GRID_POINTS):
        chunk = answers_sweep[index * SWEEP_DBM.size:(index + 1) * SWEEP_DBM.size]
        gain = [float(rf.db20(b2 / wave(level))) for level, (b2, _) in zip(SWEEP_DBM, chunk)]
        model_p1db[key] = model_p1db_dbm(SWEEP_DBM, gain)
    measured = {key: fitted["ip1db_measured_dbm"] for key, fitted in compression.items()}
    if any(value is None for value in measured.values()):
        raise ModelError("a transient never compresses by 1 dB")
    table_keys = [(table_code, point) for point in GRID_POINTS]
    p1db_error, _ = largest_error({key: model_p1db[key] for key in table_keys},
                                  {key: measured[key] for key in table_keys})
    for point in GRID_POINTS:
        result.append((f"ip1db_{point_label(*point)}_dbm", model_p1db[(table_code, point)]))
    for point in GRID_POINTS:
        result.append((f"psat_{point_label(*point)}_dbm", curves[point][0]))
        result.append((f"smoothness_{point_label(*point)}", curves[point][1]))
        result.append((f"ampm_{point_label(*point)}_deg", curves[point][2]))
    table_fits = [compression[key] for key in table_keys]
    result += [
        ("ip1db_min_dbm", min(model_p1db[key] for key in table_keys)),
        ("ip1db_typ_dbm", model_p1db[(table_code, (1.2, 27))]),
        ("ip1db_error_db", p1db_error),
        ("compression_fit_error_db", max(fitted["gain_error_db"] for fitted in table_fits)),
        ("ampm_fit_error_deg", max(fitted["phase_error_deg"] for fitted in table_fits)),
    ]

    # the other codes, where the model keeps the table code's curve
    if len(swept) > 1:
        code_error, (worst_code, worst_point) = largest_error(model_p1db, measured)
        for code in swept:
            for point in GRID_POINTS:
                label = f"code{code}_{point_label(*point)}"
                result.append((f"ip1db_{label}_dbm", measured[(code, point)]))
                result.append((f"ip1db_model_{label}_dbm", model_p1db[(code, point)]))
                result.append((f"psat_out_{label}_dbm", compression[(code, point)]["psat_dbm"]))
        result += [
            ("ip1db_code_error_db", code_error),
            ("ip1db_code_error_code", worst_code),
            ("ip1db_code_error_vdd", worst_point[0]),
            ("ip1db_code_error_temp", worst_point[1]),
            ("compression_fit_error_all_db", max(fitted["gain_error_db"] for fitted in compression.values())),
        ]
    return result


def main(argv):
    started = time.monotonic()
    folder = Path(environment("SIGNOFF_DIR"))
    header_text = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    process_index = int(float(environment("SIGNOFF_PROCESS_INDEX")))
    codes = read_table()
    if process_index not in codes:
        raise ModelError(f"process index {process_index} is none of {sorted(codes)}")
    table_code = codes[process_index]

    # compression over every code is a longer sweep (make compression), the bench itself fits the table code
    if argv[1:] == ["compression"]:
        tran_codes = CODES
    elif argv[1:]:
        raise ModelError(f"unknown argument {' '.join(argv[1:])}; the only one is 'compression'")
    else:
        tran_codes = (table_code,)
    ac, compression = run_jobs(folder, header_text, netlist, table_code, tran_codes)
    result = figures(folder, corner, table_code, ac, compression)
    result.append(("wall_s", time.monotonic() - started))
    return result


if __name__ == "__main__":
    name = os.path.basename(sys.argv[0])
    try:
        lines = [rf.format_figure(figure, value) for figure, value in main(sys.argv)]
    except (ModelError, BenchError, rf.MeasureError, DataError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
