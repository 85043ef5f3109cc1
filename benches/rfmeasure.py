"""Figures from the tables and setup files that the RF and power-up benches write."""

import math
import os
import sys

import numpy as np

from ngdata import DataError, column, read_wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 100.0
CENTRE_HZ = 24.125e9
BAND_HZ = (24.0e9, 24.25e9)
STABILITY_HZ = (1.0e9, 60.0e9)
KICK_SPAN_S = 0.5e-9

S_NAMES = tuple(f"S_{row}_{col}" for row in range(1, 5) for col in range(1, 5))
POINT_NAMES = ("z_mid_dd", "z_mid_cc", "z_out_dd", "z_out_cc", "z_vdd", "z_vg1", "z_vg2")
TAP_MATRIX_NAMES = ("z_tap11", "z_tap12", "z_tap21", "z_tap22")
DRIVE_NAMES = POINT_NAMES + TAP_MATRIX_NAMES

# the anti-phase pair of taps is a port between the taps of two stages, which no element joins; it reads the
# first stage's forward common-mode transfer from tap1 to tap2, so its flags are printed apart and not counted
APART = ("z_tap_dd",)

# a grid point matches within 0.1 ppm, far below any sweep step and far above wrdata's rounding
FREQUENCY_TOLERANCE = 1e-7

# a magnitude of exactly zero (a mode that symmetry cancels) prints at this floor, never as -inf
DB_FLOOR = -300.0

# K is clipped to +-1e6 so that a mode with almost no transmission (the common mode with grounded
# centre taps) still prints a finite figure. The sign stays with the numerator, so a port with a
# negative resistance still reads as unstable, and 0/0 reads as 0.
K_LIMIT = 1e6

# single-ended waves to mixed-mode waves: d1, d2, c1, c2 from ports 1 and 2 (input), 3 and 4 (output)
MIXED = np.array([
    [1.0, -1.0, 0.0, 0.0],
    [0.0, 0.0, 1.0, -1.0],
    [1.0, 1.0, 0.0, 0.0],
    [0.0, 0.0, 1.0, 1.0],
]) / math.sqrt(2.0)


class MeasureError(Exception):
    pass


def run_folder(argv):
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give it as the argument or set SIGNOFF_DIR")
    return folder


def run(main):
    """Call main(argv) for a list of (name, value) and print them, or exit 1 with nothing printed."""
    name = os.path.basename(sys.argv[0])
    try:
        figures = main(sys.argv)
        lines = [format_figure(figure, value) for figure, value in figures]
    except (DataError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.9g}"


def db20(magnitude):
    floor = 10.0 ** (DB_FLOOR / 20.0)
    return 20.0 * np.log10(np.maximum(np.abs(magnitude), floor))


# tables

def load_table(path, real=(), complex_=()):
    table = read_wrdata(path)
    arrays = {}
    for name in real:
        values = column(table, name, path)
        if any(isinstance(value, complex) for value in values):
            raise DataError(f"{path}: column {name} is complex, a real one was expected")
        arrays[name] = np.array(values, dtype=float)
    for name in complex_:
        values = column(table, name, path)
        if not all(isinstance(value, complex) for value in values):
            raise DataError(f"{path}: column {name} is real, a complex one was expected")
        arrays[name] = np.array(values, dtype=complex)
    return arrays


def check_frequency(path, frequency):
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not a rising sweep of positive points")


def check_time(path, time):
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not rise")


def load_sparam(path):
    arrays = load_table(path, real=("frequency",), complex_=S_NAMES)
    frequency = arrays["frequency"]
    check_frequency(path, frequency)
    s = np.empty((frequency.size, 4, 4), dtype=complex)
    for row in range(4):
        for col in range(4):
            s[:, row, col] = arrays[f"S_{row + 1}_{col + 1}"]
    return frequency, s


def tap_driving_points(z11, z12, z21, z22):
    """Driving points of the gate centre taps from their impedance matrix: each alone, in phase and in anti-phase.

    As in the deck's own pairs, the in-phase pair takes half the current at each tap and reads the
    mean voltage, and the anti-phase pair takes the current into tap 1 and out of tap 2 and reads
    the difference.
    """
    return {
        "z_tap1": z11,
        "z_tap2": z22,
        "z_tap_cc": (z11 + z12 + z21 + z22) / 4.0,
        "z_tap_dd": z11 - z12 - z21 + z22,
    }


def load_drive(path):
    """Frequency and {name: impedance} of every driving point of a drive table."""
    arrays = load_table(path, real=("frequency",), complex_=DRIVE_NAMES)
    check_frequency(path, arrays["frequency"])
    points = {name: arrays[name] for name in POINT_NAMES}
    points.update(tap_driving_points(*(arrays[name] for name in TAP_MATRIX_NAMES)))
    return arrays["frequency"], points


def load_wave(path, names):
    arrays = load_table(path, real=("time",) + tuple(names))
    check_time(path, arrays["time"])
    return arrays


def read_setup(path, keys):
    """Return {key: float} from lines of 'key value' or 'key = value', with every key of keys present.

    ngspice's print writes the second form, and keeps more digits than echo.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 3 and fields[1] == "=":
            del fields[1]
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected 'key value'")
        key, text = fields
        if key in values:
            raise DataError(f"{path}:{number}: {key} repeats")
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: {key} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {key} is not finite")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return values


# frequency grid

def grid_index(frequency, target, path=""):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE * target:
        raise MeasureError(f"{path}: no grid point at {target / 1e9:g} GHz")
    return index


def within(frequency, low, high):
    return (frequency >= low * (1 - FREQUENCY_TOLERANCE)) & (frequency <= high * (1 + FREQUENCY_TOLERANCE))


def require_span(frequency, low, high, path=""):
    if not (frequency[0] <= low * (1 + FREQUENCY_TOLERANCE) and frequency[-1] >= high * (1 - FREQUENCY_TOLERANCE)):
        raise MeasureError(f"{path}: the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")


# s-parameters

def mixed_mode(s):
    """Return Sdd, Sdc, Scd, Scc (each n x 2 x 2) of single-ended 4-port S (n x 4 x 4, S_i_j = b_i / a_j)."""
    mixed = MIXED @ s @ MIXED.T
    return mixed[:, :2, :2], mixed[:, :2, 2:], mixed[:, 2:, :2], mixed[:, 2:, 2:]


def rollett(two_port):
    """Return Rollett K and |delta| at every point of a 2-port (n x 2 x 2)."""
    s11 = two_port[:, 0, 0]
    s12 = two_port[:, 0, 1]
    s21 = two_port[:, 1, 0]
    s22 = two_port[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    denominator = 2.0 * np.abs(s12) * np.abs(s21)
    resolved = denominator * K_LIMIT > np.abs(numerator)
    k = np.sign(numerator) * K_LIMIT
    k[resolved] = numerator[resolved] / denominator[resolved]
    return k, np.abs(delta)


def reactance_crossings(frequency, impedance):
    """Return frequency and resistance at every sign change of the reactance between neighbouring points.

    A point with a reactance of exactly zero counts once, with the pair that ends on it.
    """
    reactance = impedance.imag
    resistance = impedance.real
    here = reactance[:-1]
    there = reactance[1:]
    index = np.nonzero(((here < 0) & (there >= 0)) | ((here > 0) & (there <= 0)))[0]
    fraction = here[index] / (here[index] - there[index])
    at = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    real = resistance[index] + fraction * (resistance[index + 1] - resistance[index])
    return at, real


# noise

def noise_figure_db(frequency, inoise_circuit, target=CENTRE_HZ, path=""):
    """NF from the circuit's own input-referred noise of the differential source voltage, source at 290 K."""
    if np.any(inoise_circuit < 0):
        raise MeasureError(f"{path}: inoise_circuit is negative")
    if not (frequency[0] * (1 - FREQUENCY_TOLERANCE) <= target <= frequency[-1] * (1 + FREQUENCY_TOLERANCE)):
        raise MeasureError(f"{path}: the sweep does not reach {target / 1e9:g} GHz")
    density = inoise_circuit ** 2
    nearest = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[nearest] - target) <= FREQUENCY_TOLERANCE * target:
        power = density[nearest]
    else:
        power = float(np.interp(target, frequency, density))
    factor = 1.0 + power / (4.0 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM)
    return 10.0 * math.log10(factor)


# waveforms

def window(time, values, start, stop):
    """Return the samples within [start, stop] with values interpolated at both ends."""

    # an edge may pass the data by 1 ppm of the window, because wrdata rounds time to 9 digits
    slack = 1e-6 * (stop - start)
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")

    # a repeated time point keeps its last value so that interpolation sees a rising axis
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    values = values[keep]

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def time_mean(time, values, start, stop):
    """Mean over [start, stop] of the signal taken as linear between its time points."""
    points, samples = window(time, values, start, stop)
    return float(np.sum(np.diff(points) * (samples[:-1] + samples[1:])) / (2.0 * (stop - start)))


def settling_time(time, values, final, band):
    """Time of the last entry into final +- band * |final|, interpolated.

    A trace that ends outside the band, or never leaves it, has no settling time.
    """
    if not 0 < band < 1:
        raise MeasureError(f"band {band:g} is not a fraction between 0 and 1")
    if final == 0:
        raise MeasureError("the final value is 0, so the band is empty")
    error = np.abs(values - final) - band * abs(final)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        raise MeasureError(f"the trace never leaves the {100 * band:g}% band around {final:.6g}")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"the trace ends outside the {100 * band:g}% band around {final:.6g}")
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def _segment_weights(theta):
    """Weights of a segment's end values in the integral over v = 0..1 of the line times exp(-j theta v)."""
    small = np.abs(theta) < 0.05
    safe = np.where(small, 1.0, theta)
    rotation = np.exp(-1j * safe)
    last = (rotation * (1 + 1j * safe) - 1) / safe ** 2
    first = (1 - rotation) / (1j * safe) - last

    # the closed forms cancel badly for short segments, so those take the series
    z = -1j * theta
    first_series = np.zeros_like(z)
    last_series = np.zeros_like(z)
    term = np.ones_like(z)
    for n in range(7):
        first_series += term / ((n + 1) * (n + 2))
        last_series += term / (n + 2)
        term = term * z / (n + 1)
    return np.where(small, first_series, first), np.where(small, last_series, last)


def tone_phasor(time, values, frequency, start, stop):
    """Complex amplitude at frequency over a whole number of cycles, A cos(wt + p) giving A exp(jp).

    The signal is taken as linear between its time points and integrated exactly, so an uneven
    time step needs no resampling. The linear interpolation reads a sine low by about (w h)^2 / 12
    for a step h (0.3% at 24 GHz and 1 ps), the same for every signal on that time axis, so a gain
    keeps its accuracy while an absolute level reads slightly low.
    """
    cycles = frequency * (stop - start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"window holds {cycles:.6g} cycles of {frequency:.6g} Hz, not a whole number")
    points, samples = window(time, values, start, stop)
    omega = 2.0 * math.pi * frequency
    step = np.diff(points)
    first, last = _segment_weights(omega * step)
    integral = np.sum(step * np.exp(-1j * omega * points[:-1]) * (samples[:-1] * first + samples[1:] * last))
    return 2.0 * integral / (stop - start)


def tone_gain_db(time, source, output, frequency, start, stop):
    """20 log10(2 |Vout| / |Vs|) with Vs the open-circuit source voltage."""
    drive = tone_phasor(time, source, frequency, start, stop)
    if abs(drive) == 0:
        raise MeasureError("the source carries no tone")
    response = tone_phasor(time, output, frequency, start, stop)
    return float(db20(2.0 * abs(response) / abs(drive)))


def kick_decay_db(time, values, kick, after, span=KICK_SPAN_S):
    """Largest deviation from the pre-kick mean over [kick + after, + span] against that over [kick, + span]."""
    if after <= 0:
        raise MeasureError("the decay must be read after the kick")
    points, samples = window(time, values, kick - span, kick)
    baseline = np.sum(np.diff(points) * (samples[:-1] + samples[1:])) / (2.0 * span)
    _, early = window(time, values, kick, kick + span)
    _, late = window(time, values, kick + after, kick + after + span)
    early = np.max(np.abs(early - baseline))
    late = np.max(np.abs(late - baseline))
    if early == 0:
        raise MeasureError(f"no response to the kick at {kick:.6g} s")
    return float(db20(late / early))


# logic levels

def value_at(time, values, instant):
    """The waveform's value at instant, interpolated between its points."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    keep = np.append(np.diff(time) > 0, True)
    return float(np.interp(instant, time[keep], values[keep]))


def read_code(time, bits, supply, instant, margin=0.1):
    """The code on bits (least significant first) at instant, or None where a bit is within margin of neither rail."""
    rail = value_at(time, supply, instant)
    if rail <= 0:
        raise MeasureError(f"the supply is off at {instant:.6g} s")
    code = 0
    for weight, bit in enumerate(bits):
        level = value_at(time, bit, instant) / rail
        if level >= 1 - margin:
            code |= 1 << weight
        elif level > margin:
            return None
    return code


# compression

def available_power_dbm(amplitude, resistance=SOURCE_OHM):
    """Available power of an open-circuit amplitude behind a matched resistance."""
    return 10.0 * np.log10(np.asarray(amplitude) ** 2 / (8.0 * resistance) / 1e-3)


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input level where the gain first falls drop_db below the lowest level's gain, or None."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 2 or input_dbm.size != gain_db.size:
        raise MeasureError("compression needs at least two levels")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("the source levels do not rise")
    target = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        return None
    k = below[0]
    fraction = (gain_db[k - 1] - target) / (gain_db[k - 1] - gain_db[k])
    return float(input_dbm[k - 1] + fraction * (input_dbm[k] - input_dbm[k - 1]))
