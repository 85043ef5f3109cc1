import os

import numpy as np

import rfmeasure as rf

WINDINGS = ("tin_p", "tin_s", "tmid_p", "tmid_s", "tout_p", "tout_s")
SPAN_HZ = (1.0e9, 300.0e9)


def self_resonance(frequency, impedance, name=""):
    """Frequency where the reactance first falls from positive to zero or below, interpolated."""
    reactance = impedance.imag
    if reactance[0] <= 0:
        raise rf.MeasureError(f"{name} is not inductive at {frequency[0] / 1e9:g} GHz")
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if falls.size == 0:
        raise rf.MeasureError(f"{name} has no self-resonance below {frequency[-1] / 1e9:g} GHz")
    index = falls[0]
    here, there = reactance[index], reactance[index + 1]
    return float(frequency[index] + here / (here - there) * (frequency[index + 1] - frequency[index]))


def main(argv):
    path = os.path.join(rf.run_folder(argv), "srf.dat")
    arrays = rf.load_table(path, real=("frequency",), complex_=tuple(f"z_{name}" for name in WINDINGS))
    frequency = arrays["frequency"]
    rf.check_frequency(path, frequency)
    rf.require_span(frequency, *SPAN_HZ, path)

    result = [(f"srf_{name}_ghz", self_resonance(frequency, arrays[f"z_{name}"], name) / 1e9) for name in WINDINGS]
    result.append(("srf_min_ghz", min(value for _, value in result)))
    return result


if __name__ == "__main__":
    rf.run(main)
