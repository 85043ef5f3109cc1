"""Plumbing of the command benches that simulate their own copy of signoff's netlist."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import rfmeasure as rf

ROOT = Path(__file__).resolve().parents[1]
RUN_DECK = "run.sp"
RUN_LOG = "run.log"

PRE_LAYOUT = re.compile(r"\bpre_layout\s*=\s*([^\s]+)", re.IGNORECASE)


class BenchError(Exception):
    pass


# environment and header

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name}={text} is not a number") from None


def read(path, errors="strict"):
    try:
        return Path(path).read_text(errors=errors)
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def header_point(text):
    """Supply and temperature that a corner's header sets, each exactly once."""
    supplies = []
    temperatures = []
    for line in text.splitlines():
        low = line.strip().lower()
        supply = re.match(r"\.param\s+vdd\s*=\s*(\S+)$", low)
        if supply:
            supplies.append(supply.group(1))
        elif low.startswith(".temp"):
            temperatures.append(low.split()[1] if len(low.split()) == 2 else "")
    if len(supplies) != 1 or len(temperatures) != 1:
        raise BenchError("the header must set vdd and .temp once each")
    try:
        return float(supplies[0]), float(temperatures[0])
    except ValueError:
        raise BenchError("the header's vdd or .temp is not a number") from None


def check_point(text, vdd, temperature):
    supply, header_temperature = header_point(text)
    if not (math.isclose(supply, vdd, rel_tol=0, abs_tol=1e-9)
            and math.isclose(header_temperature, temperature, rel_tol=0, abs_tol=1e-9)):
        raise BenchError(f"the header sets vdd={supply:g}, temp={header_temperature:g}, the run is at "
                         f"vdd={vdd:g}, temp={temperature:g}")


def signoff_run():
    """Run folder, header text and netlist path of one run of a command bench."""

    # signoff writes the row's point into the header, so the header is used as it stands
    folder = Path(environment("SIGNOFF_DIR"))
    header = read(environment("SIGNOFF_HEADER"))
    check_point(header, number("SIGNOFF_VDD"), number("SIGNOFF_TEMP"))
    return folder, header, environment("SIGNOFF_NETLIST")


# netlist

def pre_layout_netlist(text):
    """The netlist with every pre_layout=0 written as pre_layout=1, and the number of changes.

    A netlist with nothing to change is refused, and so is a pre_layout value that is neither 0
    nor 1, because that device would keep a capacitance that is not the kit's estimate.
    """
    changed = 0

    def rewrite(match):
        nonlocal changed
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"pre_layout={match.group(1)} is not a number") from None
        if value == 0:
            changed += 1
            return "pre_layout=1"
        if value != 1:
            raise BenchError(f"pre_layout={match.group(1)} is neither 0 nor 1")
        return match.group(0)

    lines = [line if line.lstrip().startswith("*") else PRE_LAYOUT.sub(rewrite, line)
             for line in text.splitlines()]
    if changed == 0:
        raise BenchError("the netlist holds no pre_layout=0 to change")
    return "\n".join(lines) + "\n", changed


# the transformers' own loss

LOSS = re.compile(r"\bloss\s*=", re.IGNORECASE)


def own_loss_deck(lines):
    """The deck's lines with every instance of unavar_xfmr given the windings' own loss (loss=1).

    A deck with no such instance is refused, and so is an instance that already sets its loss set.
    """
    result = []
    changed = 0
    index = 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        statement = [line]
        index += 1
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            statement.append(lines[index])
            index += 1
        head = words[0].lower() if words else ""
        nodes = [word.lower() for word in words if "=" not in word]
        if head.startswith("x") and "unavar_xfmr" in nodes[1:]:
            if any(LOSS.search(part) for part in statement):
                raise BenchError(f"{words[0]} sets its loss set already")
            statement.append("+ loss=1")
            changed += 1
        result += statement
    if changed == 0:
        raise BenchError("the deck holds no instance of unavar_xfmr to give its own loss")
    return result, changed


# decks

def flatten(path):
    """Lines of a deck with its includes expanded in place and $ROOT resolved."""
    lines = []
    for line in read(path).splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            lines += flatten(target if target.is_absolute() else Path(path).parent / target)
        else:
            lines.append(line)
    return lines


def subckt_names(lines):
    return {line.split()[1].lower() for line in lines if line.strip().lower().startswith(".subckt")}


def drop_subckts(lines, names):
    kept = []
    dropping = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() in names:
            dropping = True
        elif dropping and head == ".ends":
            dropping = False
            continue
        if not dropping:
            kept.append(line)
    if dropping:
        raise BenchError("a subcircuit has no .ends")
    return kept


def write_deck(folder, deck, header, netlist, rewrite=None):
    """Title, header, netlist and the deck's body, less the deck's own copies of the netlist's cells.

    rewrite, where given, takes the body's lines and returns them changed.
    """
    lines = flatten(deck)
    cells = subckt_names(read(netlist).splitlines())
    body = drop_subckts(lines[1:], cells)
    if rewrite is not None:
        body = rewrite(body)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RUN_DECK).write_text("\n".join([lines[0], *header, f'.include "{netlist}"', *body]) + "\n")


def write_run(folder, deck, header, netlist_text, name, rewrite=None):
    """The bench's own netlist as folder/name, and the run deck around it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(netlist_text)
    write_deck(folder, deck, header.splitlines(), str(folder / name), rewrite)


# runs

def simulate(folder):
    folder = Path(folder)
    try:
        with open(folder / RUN_LOG, "w") as log:
            done = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"{folder}: ngspice did not start: {error.strerror}") from None
    if done.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {done.returncode}")
    check_log(folder / RUN_LOG)
    return folder


def check_log(path):
    for line in read(path, errors="replace").splitlines():
        if re.match(r"\s*(error\b|fatal\b)", line, re.IGNORECASE) or "interrupted due to error" in line:
            raise BenchError(f"{path}: {line.strip()}")


def printed_value(path, name):
    """The number that a run's log prints once as 'name = value'."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.fullmatch, read(path, errors="replace").splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{path}: {name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is not finite")
    return value


def bench(prepare, figures):
    """One run of a command bench: its netlist copy and deck written by prepare, simulated, then measured."""
    folder, header, netlist = signoff_run()
    prepare(folder, header, netlist)
    simulate(folder)
    return figures(folder)


def run(main):
    """Print the figures of main() as 'name = value', or exit 1 with nothing printed."""
    name = os.path.basename(sys.argv[0])
    try:
        lines = [rf.format_figure(figure, value) for figure, value in main()]
    except (BenchError, rf.MeasureError, rf.DataError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
