"""Port impedance of a field solution from its time-domain voltage and current."""

import math

import numpy as np


def load_wave(path):
    """Return (time, value) from an openEMS probe file: '%' comments, then two numbers a line."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("%"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected time and value")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if data.shape[0] < 16:
        raise ValueError(f"{path}: too few samples")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise through finite samples")
    return data[:, 0], data[:, 1]


def port_impedance(time, voltage, current, frequency):
    """Ratio of the Fourier transforms of voltage and current at each frequency (Hz)."""
    if voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError("voltage, current and time differ in length")
    kernel = np.exp(-2j * math.pi * np.outer(frequency, time))
    return (kernel @ voltage) / (kernel @ current)


def inductance(frequency, impedance):
    return impedance.imag / (2 * math.pi * frequency)


def winding_capacitance(resonance_hz, inductance_h):
    """Capacitance that resonates with inductance_h at resonance_hz."""
    if not (math.isfinite(resonance_hz) and math.isfinite(inductance_h)) or resonance_hz <= 0 or inductance_h <= 0:
        raise ValueError(f"no capacitance from {resonance_hz} Hz and {inductance_h} H")
    return 1 / ((2 * math.pi * resonance_hz) ** 2 * inductance_h)


def first_resonance(frequency, impedance):
    """First frequency where the reactance falls from positive to zero or below, interpolated."""
    reactance = impedance.imag
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if falls.size == 0:
        raise ValueError("the reactance never falls through zero")
    index = falls[0]
    low, high = reactance[index], reactance[index + 1]
    return frequency[index] + (frequency[index + 1] - frequency[index]) * low / (low - high)
