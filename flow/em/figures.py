import argparse
import math
import re
from pathlib import Path

import numpy as np

TERMINALS = ("p1", "p2", "pct", "s1", "s2", "sct")

# the frequencies of the comparison; a transformer's figures are tabulated up to a share of the lowest
# resonance of its windings, differential or common-mode, because nearer to it a winding's apparent
# inductance and q are the resonance's own, which the self-resonance figures hold
FREQUENCIES = (2e9, 3e9, 5e9, 8e9, 12e9, 16e9, 20e9, 22e9, 24.125e9, 26e9, 28e9, 32e9, 40e9, 50e9, 60e9, 70e9, 80e9)
RESONANCE_SHARE = 0.8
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


def label(where):
    return f"{where / 1e9:g}g"


def figures(frequency, z, frequencies=FREQUENCIES):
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

    # a winding that does not resonate within the sweep gets the sweep's top as a bound; the common modes'
    # own resonances set the ceiling too, though they are not compared
    found = {}
    ceiling = frequency[-1]
    for winding, values in (("p", primary), ("s", secondary), ("cm_p", common_p), ("cm_s", common_s)):
        try:
            resonance = first_resonance(frequency, values)
        except ValueError:
            if not winding.startswith("cm_"):
                found[f"srf_{winding}_above"] = frequency[-1] / 1e9
            continue
        if not winding.startswith("cm_"):
            found[f"srf_{winding}"] = resonance / 1e9
        ceiling = min(ceiling, RESONANCE_SHARE * resonance)

    table = {}
    for where in frequencies:
        if where > ceiling:
            continue
        tag = label(where)
        zp, zs, zm = (at(frequency, values, where) for values in (primary, secondary, mutual))
        w = 2 * math.pi * where
        if zp.imag <= 0 or zs.imag <= 0:
            raise ValueError(f"a winding is not inductive at {tag}")
        table[f"l_p_{tag}"] = zp.imag / w * 1e9
        table[f"l_s_{tag}"] = zs.imag / w * 1e9
        table[f"q_p_{tag}"] = zp.imag / zp.real
        table[f"q_s_{tag}"] = zs.imag / zs.real
        table[f"k_{tag}"] = zm.imag / math.sqrt(zp.imag * zs.imag)
        table[f"l_cm_p_{tag}"] = at(frequency, common_p, where).imag / w * 1e9
        table[f"l_cm_s_{tag}"] = at(frequency, common_s, where).imag / w * 1e9
    if not table:
        raise ValueError("no frequency of the comparison lies below the windings' resonance")
    table.update(found)
    return table


# the committed table

def write_table(path, rows, commit, notes="", kept=None):
    """The table of figures; kept names what came from an earlier table, and that table's commit."""
    lines = [f"# generated by make em (flow/em/figures.py) from field solutions of the layout on commit {commit}"]
    if kept:
        names, source = kept
        lines.append(f"# {', '.join(names)}: kept from the table of commit {source}, whose drawings of them are the same")
    lines += ["# inductances in nH, self-resonances in GHz; terminals p1 p2 pct s1 s2 sct, each to the ground ring",
              "# transformer figure value"]
    for name, found in rows.items():
        lines.extend(f"{name} {figure} {value:.5g}" for figure, value in found.items())
    lines.extend(f"# {line}" for line in notes.splitlines())
    Path(path).write_text("\n".join(lines) + "\n")


OCTAGON = "kit_octagon_2nh"
OCTAGON_HEADING = "the kit's 2 nH octagon, this set-up against the kit's openEMS solution"


def table_source(path):
    """The commit that a table's first line names, and the octagon's comparison among its notes."""
    lines = Path(path).read_text().splitlines()
    found = re.fullmatch(r"# generated by make em .* on commit (\S+)", lines[0]) if lines else None
    if not found:
        raise ValueError(f"{path}: the first line names no commit")
    notes = [line[2:] for line in lines if line.startswith("# ")]
    if OCTAGON_HEADING not in notes:
        raise ValueError(f"{path}: no comparison of the kit's octagon")
    octagon = notes[notes.index(OCTAGON_HEADING):]
    return found.group(1), "\n".join(octagon) + "\n"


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


# the lumped model is held to each solution within these, in tests/test_xfmr_em_solutions.py: inductance and
# coupling closer in the band, where a 1% error moves the tuned tanks by half a percent, and q, which the
# model has with its own loss set (loss=1), closest at the centre
BAND_EDGES = (20e9, 28e9)
CENTRE = 24.125e9
NAMES = {"l_p": "primary inductance (nH)", "l_s": "secondary inductance (nH)", "q_p": "primary Q",
         "q_s": "secondary Q", "k": "coupling", "l_cm_p": "primary common mode, ends to tap (nH)",
         "l_cm_s": "secondary common mode, ends to tap (nH)", "srf_p": "primary self-resonance (GHz)",
         "srf_s": "secondary self-resonance (GHz)"}


def tolerance(figure):
    """('rel' or 'abs', limit) to which the model's figure is held against the solution's."""
    base = kind(figure)
    where = frequency_of(figure)
    inside = where is not None and BAND_EDGES[0] <= where <= BAND_EDGES[1]
    if base in ("l_p", "l_s"):
        return "rel", 0.02 if inside else 0.05
    if base == "k":
        return "abs", 0.02 if inside else 0.03
    if base in ("l_cm_p", "l_cm_s"):
        return "rel", 0.10
    if base in ("srf_p", "srf_s"):
        return "rel", 0.10
    if base in ("q_p", "q_s"):
        return "rel", 0.10 if where == CENTRE else 0.20
    raise ValueError(f"{figure} is no figure of the comparison")


def within(figure, modelled, solved):
    """Whether the model's figure lies within its tolerance of the solution's (plain figures, no bounds)."""
    mode, limit = tolerance(figure)
    if mode == "abs":
        return abs(modelled - solved) <= limit
    return abs(modelled / solved - 1) <= limit


def kind(figure):
    """The figure's name without its frequency, as l_p for l_p_24.125g."""
    base = figure.removesuffix("_above")
    return re.sub(r"_[0-9.]+g$", "", base)


def frequency_of(figure):
    """The frequency in Hz of a tabulated figure, or None for a self-resonance."""
    found = re.search(r"_([0-9.]+)g$", figure)
    return float(found.group(1)) * 1e9 if found else None


def deviation(figure, modelled, solved):
    """The model's difference from the solution in the figure's own measure: relative or absolute."""
    mode, _ = tolerance(figure)
    return modelled - solved if mode == "abs" else modelled / solved - 1


def worst(found, model):
    """By figure kind: the largest deviation relative to its tolerance over the tabulated frequencies, as
    (figure, deviation, tolerance, within); a figure that the model does not have counts as a miss."""
    result = {}
    for figure, solved in found.items():
        base = kind(figure)
        if base.startswith("srf_"):
            continue
        modelled = model.get(figure)
        mode, limit = tolerance(figure)
        if modelled is None:
            entry = (figure, None, limit, False)
            share = float("inf")
        else:
            difference = deviation(figure, modelled, solved)
            share = abs(difference) / limit
            entry = (figure, difference, limit, share <= 1)
        if base not in result or share > result[base][0]:
            result[base] = (share, entry)
    return {base: entry for base, (_, entry) in result.items()}


def resonance_within(figure, found, model):
    """A self-resonance in the sweep is held to its tolerance; one above the sweep bounds the model's from below."""
    _, limit = tolerance(figure)
    if figure in found:
        return figure in model and abs(model[figure] / found[figure] - 1) <= limit
    bound = found[figure + "_above"]
    modelled = model.get(figure, model.get(figure + "_above"))
    return modelled is not None and modelled >= bound * (1 - limit)


def comparison_table(rows, models, commit):
    """The solutions beside the lumped model with the windings' own loss, as a reStructuredText list-table:
    each figure at 24.125 GHz and its largest deviation over the tabulated frequencies."""
    lines = [f".. generated by make em (flow/em/figures.py) from field solutions of the layout on commit {commit}",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Transformer", "     - Figure", "     - Field solution at 24.125 GHz",
             "     - Lumped model at 24.125 GHz", "     - Largest deviation (at)", "     - Held to", "     - Within"]
    centre = label(CENTRE)
    for name, found in rows.items():
        model = models[name]
        for base, (figure, difference, limit, inside) in worst(found, model).items():
            mode, _ = tolerance(figure)
            shown = "none" if difference is None else (
                f"{difference:+.3f}" if mode == "abs" else f"{100 * difference:+.1f}%")
            at_text = f"{frequency_of(figure) / 1e9:g} GHz"
            solved = found.get(f"{base}_{centre}")
            modelled = model.get(f"{base}_{centre}")
            held = "0.02 in the band, 0.03 elsewhere" if base == "k" else (
                "2% in the band, 5% elsewhere" if base in ("l_p", "l_s") else (
                    "10% at 24.125 GHz, 20% elsewhere" if base in ("q_p", "q_s") else f"{100 * limit:g}%"))
            lines.extend([f"   * - {name}", f"     - {NAMES[base]}",
                          f"     - {solved:.4g}" if solved is not None else "     - none",
                          f"     - {modelled:.4g}" if modelled is not None else "     - none",
                          f"     - {shown} ({at_text})", f"     - {held}", f"     - {'yes' if inside else 'no'}"])
        for figure in ("srf_p", "srf_s"):
            above = figure not in found
            solved = found.get(figure, found.get(figure + "_above"))
            modelled = model.get(figure, model.get(figure + "_above"))
            model_above = figure not in model
            lines.extend([f"   * - {name}", f"     - {NAMES[figure]}",
                          f"     - {'above ' if above else ''}{solved:.4g}",
                          "     - none" if modelled is None else f"     - {'above ' if model_above else ''}{modelled:.4g}",
                          "     - ", "     - 10%", f"     - {'yes' if resonance_within(figure, found, model) else 'no'}"])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="figures of the field solutions")
    parser.add_argument("folder", help="build/em, with each transformer's .s6p and the octagon's .s1p")
    parser.add_argument("table", help="the table of figures to write")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--fixture", required=True, help="the kit's openEMS solution of its octagon")
    parser.add_argument("--rst", help="also a table of the solutions beside the lumped model, for the datasheet")
    parser.add_argument("--keep", nargs="+", default=[], choices=TRANSFORMERS + (OCTAGON,),
                        help="take these from the table being replaced, where their drawings have not changed")
    options = parser.parse_args()

    folder = Path(options.folder)
    kept = None
    if options.keep:
        before = read_table(options.table)
        source, octagon = table_source(options.table)
        kept = (options.keep, source)
    rows = {}
    for name in TRANSFORMERS:
        if name in options.keep:
            if name not in before:
                raise LookupError(f"{options.table} has no figures of {name} to keep")
            rows[name] = before[name]
            continue
        frequency, scattering, reference = read_touchstone(folder / f"{name}.s6p")
        rows[name] = figures(frequency, impedance(scattering, reference))
    if OCTAGON in options.keep:
        report = octagon
    else:
        report = compare_octagon(folder / f"{OCTAGON}.s1p", options.fixture)
    write_table(options.table, rows, options.commit, report, kept)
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
