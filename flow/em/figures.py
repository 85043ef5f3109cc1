import argparse
import math
import re
from pathlib import Path

import numpy as np

TERMINALS = ("p1", "p2", "pct", "s1", "s2", "sct")
BAND = (5e9, 24.125e9)
TRANSFORMERS = ("unavar_xfmr_in", "unavar_xfmr_mid", "unavar_xfmr_out")

# the octagon's comparison with the kit's openEMS solution
OCTAGON_INDUCTANCE = (2e9, 3e9)
OCTAGON_Q = (9e9, 17e9)
OCTAGON_TOLERANCE = 0.05


# touchstone

def read_touchstone(path):
    """Frequencies in Hz and the S matrices of a version 1 touchstone file, with its reference impedance."""
    path = Path(path)
    found = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not found:
        raise ValueError(f"{path.name}: not a .sNp file")
    ports = int(found.group(1))
    option = None
    numbers = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option = line[1:].upper().split()
            continue
        try:
            numbers.extend(float(field) for field in line.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if option is None:
        raise ValueError(f"{path}: no option line")
    scale = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
    unit = next((scale[field] for field in option if field in scale), None)
    form = next((field for field in option if field in ("DB", "MA", "RI")), None)
    if unit is None or form is None or "S" not in option or "R" not in option:
        raise ValueError(f"{path}: option line '{' '.join(option)}' is not an S-parameter file in Hz, dB, MA or RI")
    reference = float(option[option.index("R") + 1])
    record = 1 + 2 * ports * ports
    if not numbers or len(numbers) % record:
        raise ValueError(f"{path}: {len(numbers)} numbers are no whole number of {ports}-port records")
    data = np.array(numbers).reshape(-1, record)
    frequency = data[:, 0] * unit
    first, second = data[:, 1::2], data[:, 2::2]
    if form == "DB":
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    elif form == "MA":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = first + 1j * second
    matrices = values.reshape(-1, ports, ports)
    if ports == 2:
        matrices = matrices.transpose(0, 2, 1)
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(matrices)):
        raise ValueError(f"{path}: frequencies not rising or values not finite")
    return frequency, matrices, reference


def impedance(scattering, reference):
    """Z matrices from S matrices with one real reference impedance at every port."""
    unit = np.eye(scattering.shape[-1])
    return reference * np.linalg.solve((unit - scattering).transpose(0, 2, 1),
                                       (unit + scattering).transpose(0, 2, 1)).transpose(0, 2, 1)


# figures of a winding pair

def drive(*weights):
    vector = np.zeros(len(TERMINALS))
    for terminal, weight in weights:
        vector[TERMINALS.index(terminal)] = weight
    return vector


PRIMARY = drive(("p1", 1), ("p2", -1))
SECONDARY = drive(("s1", 1), ("s2", -1))
COMMON_P = drive(("p1", 0.5), ("p2", 0.5), ("pct", -1))
COMMON_S = drive(("s1", 0.5), ("s2", 0.5), ("sct", -1))


def between(z, left, right):
    return np.einsum("i,fij,j->f", left, z, right)


def first_resonance(frequency, z):
    """Where the susceptance of z first rises through zero, the inductive side giving way to the capacitive."""
    susceptance = (1 / z).imag
    for index in range(len(frequency) - 1):
        if susceptance[index] < 0 <= susceptance[index + 1]:
            low, high = susceptance[index], susceptance[index + 1]
            return frequency[index] + (frequency[index + 1] - frequency[index]) * -low / (high - low)
    raise ValueError(f"no self-resonance from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")


def at(frequency, values, where):
    if where < frequency[0] or where > frequency[-1]:
        raise ValueError(f"{where / 1e9:g} GHz is outside the sweep")
    return np.interp(where, frequency, values.real) + 1j * np.interp(where, frequency, values.imag)


def figures(frequency, z):
    """Inductances in nH, Q, couplings and self-resonances in GHz of a six-port impedance matrix."""
    z = np.asarray(z)
    if z.ndim != 3 or z.shape[1:] != (6, 6) or len(frequency) != len(z):
        raise ValueError("not a six-port impedance matrix at each frequency")
    if not np.all(np.isfinite(z)):
        raise ValueError("impedances not finite")
    primary = between(z, PRIMARY, PRIMARY)
    secondary = between(z, SECONDARY, SECONDARY)
    mutual = between(z, PRIMARY, SECONDARY)
    common_p = between(z, COMMON_P, COMMON_P)
    common_s = between(z, COMMON_S, COMMON_S)
    found = {}
    for where in BAND:
        label = f"{where / 1e9:g}g"
        zp, zs, zm = (at(frequency, values, where) for values in (primary, secondary, mutual))
        w = 2 * math.pi * where
        if zp.imag <= 0 or zs.imag <= 0:
            raise ValueError(f"a winding is not inductive at {label}")
        found[f"l_p_{label}"] = zp.imag / w * 1e9
        found[f"l_s_{label}"] = zs.imag / w * 1e9
        found[f"q_p_{label}"] = zp.imag / zp.real
        found[f"q_s_{label}"] = zs.imag / zs.real
        found[f"k_{label}"] = zm.imag / math.sqrt(zp.imag * zs.imag)
        found[f"l_cm_p_{label}"] = at(frequency, common_p, where).imag / w * 1e9
        found[f"l_cm_s_{label}"] = at(frequency, common_s, where).imag / w * 1e9
    # a winding that does not resonate within the sweep gets the sweep's top as a bound
    for winding, values in (("p", primary), ("s", secondary)):
        try:
            found[f"srf_{winding}"] = first_resonance(frequency, values) / 1e9
        except ValueError:
            found[f"srf_{winding}_above"] = frequency[-1] / 1e9
    return found


# the committed table

def write_table(path, rows, commit, notes=""):
    lines = [f"# generated by make em (flow/em/figures.py) from field solutions of the layout on commit {commit}",
             "# inductances in nH, self-resonances in GHz; terminals p1 p2 pct s1 s2 sct, each to the ground ring",
             "# transformer figure value"]
    for name, found in rows.items():
        lines.extend(f"{name} {figure} {value:.5g}" for figure, value in found.items())
    lines.extend(f"# {line}" for line in notes.splitlines())
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The table's figures by transformer."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: not 'transformer figure value'")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not finite")
        table.setdefault(fields[0], {})[fields[1]] = value
    if not table:
        raise ValueError(f"{path}: no figures")
    return table


# the kit's octagon against its openEMS solution

def fixture_impedance(folder, frequency):
    """The port impedance of the kit's openEMS solution from its voltage and current against time."""
    voltage = np.loadtxt(Path(folder) / "port_voltage.txt", comments="%")
    current = np.loadtxt(Path(folder) / "port_current.txt", comments="%")
    if voltage.ndim != 2 or voltage.shape[1] != 2 or voltage.shape != current.shape:
        raise ValueError(f"{folder}: voltage and current are not time and value on as many steps")

    # openems samples the current, a magnetic field, half an update step after the voltage,
    # so each wave is transformed at its own times
    step = np.diff(voltage[:, 0])
    if np.any(step <= 0) or np.abs(current[:, 0] - voltage[:, 0]).max() > step.min() / 2:
        raise ValueError(f"{folder}: voltage and current are not on the same time steps")

    def spectrum(wave):
        return np.exp(-2j * math.pi * np.outer(frequency, wave[:, 0])) @ wave[:, 1]
    return spectrum(voltage) / spectrum(current)


def octagon_figures(frequency, z):
    z = np.asarray(z).reshape(-1)
    found = {}
    for where in OCTAGON_INDUCTANCE:
        found[f"l_{where / 1e9:g}g"] = at(frequency, z, where).imag / (2 * math.pi * where) * 1e9
    for where in OCTAGON_Q:
        value = at(frequency, z, where)
        found[f"q_{where / 1e9:g}g"] = value.imag / value.real
    found["srf"] = first_resonance(frequency, z) / 1e9
    return found


def compare_octagon(solution, fixture):
    frequency, scattering, reference = read_touchstone(solution)
    solved = octagon_figures(frequency, impedance(scattering, reference))
    fine = np.arange(1e9, 30.001e9, 0.05e9)
    kit = octagon_figures(fine, fixture_impedance(fixture, fine))
    lines = ["the kit's 2 nH octagon, this set-up against the kit's openEMS solution",
             "figure solution openems difference within"]
    for figure in solved:
        difference = solved[figure] / kit[figure] - 1
        within = "yes" if abs(difference) <= OCTAGON_TOLERANCE else "no"
        lines.append(f"{figure} {solved[figure]:.4g} {kit[figure]:.4g} {difference:+.3f} {within}")
    return "\n".join(lines) + "\n"


# the lumped model is held to each solution within these, in tests/test_xfmr_em_solutions.py
TOLERANCES = {"l_p": ("rel", 0.05), "l_s": ("rel", 0.05), "k": ("abs", 0.03), "l_cm_p": ("rel", 0.15),
              "l_cm_s": ("rel", 0.15), "srf_p": ("rel", 0.10), "srf_s": ("rel", 0.10)}
NAMES = {"l_p": "primary inductance (nH)", "l_s": "secondary inductance (nH)", "q_p": "primary Q",
         "q_s": "secondary Q", "k": "coupling", "l_cm_p": "primary common mode, ends to tap (nH)",
         "l_cm_s": "secondary common mode, ends to tap (nH)", "srf_p": "primary self-resonance (GHz)",
         "srf_s": "secondary self-resonance (GHz)"}


def kind(figure):
    base = figure.removesuffix("_above")
    for band in ("_5g", "_24.125g"):
        base = base.removesuffix(band)
    return base


def comparison_table(rows, models, commit):
    """The solutions beside the lumped model, as a reStructuredText list-table."""
    lines = [f".. generated by make em (flow/em/figures.py) from field solutions of the layout on commit {commit}",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Transformer", "     - Figure", "     - At", "     - Field solution", "     - Lumped model",
             "     - Held to", "     - Within"]
    for name, found in rows.items():
        model = models[name]
        for figure, solved in found.items():
            base = kind(figure)
            at_text = "5 GHz" if figure.endswith("_5g") else "24.125 GHz" if "24.125" in figure else ""
            modelled = model.get(figure, model.get(figure.removesuffix("_above"), model.get(figure + "_above")))
            above = figure.endswith("_above")
            shown = f"above {solved:.4g}" if above else f"{solved:.4g}"
            model_above = (figure + "_above") in model or (above and figure in model)
            model_shown = "none" if modelled is None else (f"above {modelled:.4g}" if model_above else f"{modelled:.4g}")
            if base not in TOLERANCES:
                held, within = "not held (the model's Q is the specification's 12 at 24.125 GHz)", ""
            else:
                mode, limit = TOLERANCES[base]
                held = f"{limit:g}" if mode == "abs" else f"{100 * limit:g}%"
                if model_above and not above:
                    # a resonance above the sweep cannot be shown within the tolerance of one inside it
                    within = "no"
                elif above or model_above:
                    within = "yes" if (modelled is not None and modelled >= solved * (1 - limit)) else "no"
                elif mode == "abs":
                    within = "yes" if abs(modelled - solved) <= limit else "no"
                else:
                    within = "yes" if abs(modelled / solved - 1) <= limit else "no"
            lines.extend([f"   * - {name}", f"     - {NAMES[base]}", f"     - {at_text}", f"     - {shown}",
                          f"     - {model_shown}", f"     - {held}", f"     - {within}"])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="figures of the field solutions")
    parser.add_argument("folder", help="build/em, with each transformer's .s6p and the octagon's .s1p")
    parser.add_argument("table", help="the table of figures to write")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--fixture", required=True, help="the kit's openEMS solution of its octagon")
    parser.add_argument("--rst", help="also a table of the solutions beside the lumped model, for the datasheet")
    options = parser.parse_args()

    folder = Path(options.folder)
    rows = {}
    for name in TRANSFORMERS:
        frequency, scattering, reference = read_touchstone(folder / f"{name}.s6p")
        rows[name] = figures(frequency, impedance(scattering, reference))
    report = compare_octagon(folder / "kit_octagon_2nh.s1p", options.fixture)
    write_table(options.table, rows, options.commit, report)
    print(report, end="")
    if options.rst:
        import lumped
        models = {}
        for name in TRANSFORMERS:
            frequency, z = lumped.model_impedance(lumped.PREFIXES[name], folder / "lumped" / name)
            models[name] = figures(frequency, z)
        Path(options.rst).write_text(comparison_table(rows, models, options.commit))


if __name__ == "__main__":
    main()
