import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from figures import TERMINALS

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "spice" / "unavar.sp"
MODEL = ROOT / "spice" / "unavar_xfmr.sp"
PREFIXES = {"unavar_xfmr_in": "tin", "unavar_xfmr_mid": "tmid", "unavar_xfmr_out": "tout"}

ENDS = ("p1", "p2", "s1", "s2")

# each end terminal of the field solutions reaches the ground ring through a port sheet, a metal1 strip and the
# ring itself, which adds this resistance in series: half the excess of every solution's differential resistance
# at 1 GHz over the drawn winding's dc resistance (make em on the layout of commit 8012f28: 0.33 ohm a terminal)
STRIP_OHMS = 0.32

# the field solutions' grid
START, STOP, POINTS = 1e9, 80e9, 317
OUTPUT = "impedance.dat"


# the amplifier's netlist

def statements(path):
    """Statements of a spice file with continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: a continuation before any statement")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def assignments(statement):
    return [(name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement)]


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{name} = {text} is not a plain number") from None


def instance_parameters(prefix, netlist=NETLIST):
    """What the amplifier's instance x<prefix> of unavar_xfmr passes, its globals resolved to numbers."""
    lines = statements(netlist)
    values = {}
    for statement in lines:
        if statement.lower().startswith(".param"):
            values.update(assignments(statement[len(".param"):]))
    for statement in lines:
        fields = statement.lower().split()
        if fields[0] != f"x{prefix}" or "unavar_xfmr" not in fields:
            continue
        given = {}
        for name, value in assignments(statement):
            reference = re.fullmatch(r"\{(\w+)\}", value)
            if reference:
                key = reference.group(1).lower()
                if key not in values:
                    raise LookupError(f"x{prefix} takes {key}, which no .param in {Path(netlist).name} sets")
                given[name] = number(values[key], key)
            else:
                given[name] = number(value, name)
        if not given:
            raise LookupError(f"x{prefix} in {Path(netlist).name} passes no geometry")
        return given
    raise LookupError(f"{Path(netlist).name} has no instance x{prefix} of unavar_xfmr")


def fixture_parameters(prefix, netlist=NETLIST):
    """The instance's parameters with the field solutions' ground ring in place of the amplifier's return."""
    given = instance_parameters(prefix, netlist)
    values = {}
    for statement in statements(netlist):
        if statement.lower().startswith(".param"):
            values.update(assignments(statement[len(".param"):]))
    returns = [name for name in given if name.startswith("ground_")]
    if not returns:
        raise LookupError(f"x{prefix} in {Path(netlist).name} passes no ground return")
    for name in returns:
        key = f"{prefix}_ring_{name[len('ground_'):]}"
        if key not in values:
            raise LookupError(f"{Path(netlist).name} sets no .param {key}")
        given[name] = number(values[key], key)
    return given


def declared_parameters(model):
    for statement in statements(model):
        fields = statement.lower().split()
        if fields[:2] == [".subckt", "unavar_xfmr"]:
            return {name for name, _ in assignments(statement)}
    raise LookupError(f"{Path(model).name} defines no subcircuit unavar_xfmr")


# the six-port deck

def node(terminal, driven):
    return f"{terminal}_{driven}"


def vectors():
    return [f"v({node(row, column)})" for row in TERMINALS for column in TERMINALS]


def deck(model, given, strip=0.0):
    """One copy of the model for each driven terminal, 1 A into it and the other five open.

    strip puts that resistance in series with each end terminal, as the field solutions' port strips have it.
    """
    values = " ".join(f"{name}={value:.12g}" for name, value in given.items())
    lines = ["lumped transformer model as a six-port against node 0", f".include {model}", ""]
    for driven in TERMINALS:
        pins = []
        for terminal in TERMINALS:
            if strip and terminal in ENDS:
                pins.append(f"{node(terminal, driven)}_model")
                lines.append(f"rstrip{terminal}_{driven} {node(terminal, driven)} {node(terminal, driven)}_model {strip:.6g}")
            else:
                pins.append(node(terminal, driven))
        lines.append(f"x{driven} {' '.join(pins)} unavar_xfmr {values}")
        lines.append(f"i{driven} 0 {node(driven, driven)} dc 0 ac 1")
        lines.extend(f"r{node(terminal, driven)} {node(terminal, driven)} 0 1g" for terminal in TERMINALS)
        lines.append("")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {POINTS} {START / 1e9:g}g {STOP / 1e9:g}g",
              f"wrdata {OUTPUT} {' '.join(vectors())}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_impedance(path):
    """Frequency and Z (points, 6, 6) from the deck's wrdata columns."""
    lines = Path(path).read_text().splitlines()
    expected = ["frequency"] + [name for name in vectors() for _ in range(2)]
    if not lines or lines[0].split() != expected:
        raise ValueError(f"{path}: the header is not frequency and the 36 terminal voltages")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{count}: {len(fields)} columns, not {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{count}: not a number") from None
    if len(rows) != POINTS:
        raise ValueError(f"{path}: {len(rows)} frequencies, not {POINTS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values not finite")
    frequency = data[:, 0]
    if not np.allclose(frequency, np.linspace(START, STOP, POINTS), rtol=1e-9, atol=0):
        raise ValueError(f"{path}: the frequencies are not {START / 1e9:g} to {STOP / 1e9:g} GHz in {POINTS} steps")
    z = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, len(TERMINALS), len(TERMINALS))
    return frequency, z


def model_impedance(prefix, folder, netlist=NETLIST, model=MODEL, loss=1, strip=STRIP_OHMS):
    """Frequency in Hz and the model's Z (points, 6, 6) for the geometry of prefix (tin, tmid, tout), with the
    field solutions' ground ring and, by default, their port strips' resistance.

    loss=1 takes the windings' own loss, as the field solutions have it; loss=0 the specification's q.
    """
    if not shutil.which("ngspice"):
        raise OSError("ngspice is not installed")
    # ngspice drops an instance parameter that the subcircuit does not declare without a word
    unknown = sorted(set(instance_parameters(prefix, netlist)) - declared_parameters(model))
    if unknown:
        raise ValueError(f"{Path(model).name} declares no {', '.join(unknown)}")
    given = fixture_parameters(prefix, netlist)
    if loss not in (0, 1):
        raise ValueError(f"loss={loss} is neither the specification's (0) nor the windings' own (1)")
    given["loss"] = loss

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / OUTPUT).unlink(missing_ok=True)
    (folder / "lumped.sp").write_text(deck(Path(model).resolve(), given, strip))
    done = subprocess.run(["ngspice", "-b", "lumped.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "lumped.log").write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.splitlines()[-8:])
        raise RuntimeError(f"ngspice failed with {done.returncode} in {folder}:\n{tail}")
    return read_impedance(folder / OUTPUT)
