import re
from pathlib import Path

import netlist_bench as nb
import post_noise

NOISE_DECK = nb.ROOT / "benches" / "noise.sp"
NETLIST_FILE = "cells_schematic_core.spice"
CORE = "unavar_core"

# the core's own file first, each file holding the subcircuit of its name
SCHEMATIC = tuple(nb.ROOT / "spice" / f"{name}.sp" for name in (CORE, "unavar_gain_cell", "unavar_bias_mirror"))


class Subckt:
    def __init__(self, name, ports, first):
        self.name = name
        self.ports = ports
        self.first = first
        self.last = None
        self.calls = set()


# netlist reading

def statements(lines):
    """(index of the first line, lower-case words) of every statement, continuations joined and comments left out."""
    result = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = re.sub(r"\s*=\s*", "=", text.lstrip("+")).lower().split()
        if text.startswith("+"):
            if not result:
                raise nb.BenchError(f"line {index + 1} continues nothing")
            result[-1][1].extend(words)
        else:
            result.append((index, words))
    return result


def leading(words):
    """The words before the first parameter."""
    for count, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:count]
    return words


def subckts(lines):
    """{name: Subckt} of the subcircuits in lines, and the subcircuits called outside them."""
    cells = {}
    outside = set()
    current = None
    for index, words in statements(lines):
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise nb.BenchError(f"line {index + 1}: a subcircuit inside {current.name}")
            names = leading(words[1:])
            if not names:
                raise nb.BenchError(f"line {index + 1}: a subcircuit without a name")
            current = Subckt(names[0], names[1:], index)
        elif head == ".ends":
            if current is None:
                raise nb.BenchError(f"line {index + 1}: .ends without .subckt")
            if current.name in cells:
                raise nb.BenchError(f"{current.name} is defined twice")
            current.last = index
            cells[current.name] = current
            current = None
        elif head.startswith("x"):
            nodes = leading(words)
            if len(nodes) < 2:
                raise nb.BenchError(f"line {index + 1}: instance {head} names no subcircuit")
            (outside if current is None else current.calls).add(nodes[-1])
    if current is not None:
        raise nb.BenchError(f"{current.name} has no .ends")
    return cells, outside


def only_core(cells, outside):
    """The core and every subcircuit of the netlist that nothing but the core calls, directly or through another."""
    dropped = {CORE}
    while True:
        kept_calls = outside.union(*(cells[name].calls for name in cells if name not in dropped))
        core_calls = set().union(*(cells[name].calls for name in dropped))
        more = (core_calls & set(cells)) - dropped - kept_calls
        if not more:
            return dropped
        dropped |= more


# replacement

def schematic_netlist(text, schematic):
    """The netlist with the core's schematic in place of its extraction and of what only the extraction called.

    schematic is a list of (path, text), the core's own file first.
    """
    lines = text.splitlines()
    cells, outside = subckts(lines)
    if CORE not in cells:
        raise nb.BenchError(f"the netlist holds no {CORE} to replace")
    dropped = only_core(cells, outside)
    kept = {name: cell for name, cell in cells.items() if name not in dropped}
    devices = outside.union(*(cell.calls for cell in cells.values())) - set(cells)

    drawn = {}
    for path, part in schematic:
        own, _ = subckts(part.splitlines())
        if Path(path).stem.lower() not in own:
            raise nb.BenchError(f"{path} holds no subcircuit {Path(path).stem}")
        for name in own:
            if name in drawn or name in kept:
                raise nb.BenchError(f"{path} defines {name}, which is defined elsewhere too")
        drawn.update(own)
    if CORE not in drawn:
        raise nb.BenchError(f"the schematic holds no {CORE}")
    if drawn[CORE].ports != cells[CORE].ports:
        raise nb.BenchError(f"the schematic's {CORE} has the ports {' '.join(drawn[CORE].ports)}, "
                            f"the extracted one {' '.join(cells[CORE].ports)}")

    # the schematic may call its own cells, the netlist's and the devices that the netlist calls
    unknown = set().union(*(cell.calls for cell in drawn.values())) - set(drawn) - set(kept) - devices
    if unknown:
        raise nb.BenchError(f"the schematic calls {', '.join(sorted(unknown))}, which neither the schematic "
                            f"nor the netlist holds or calls")

    removed = set()
    for name in dropped:
        removed.update(range(cells[name].first, cells[name].last + 1))
    result = []
    for index, line in enumerate(lines):
        if index == cells[CORE].first:
            result.append(f"* {CORE} from its schematic, with the kit's default device wiring, in place of the extraction")
            for _, part in schematic:
                result += part.splitlines()
        if index not in removed:
            result.append(line)
    return "\n".join(result) + "\n", sorted(dropped)


# bench

def figures(folder):
    return post_noise.with_reference(folder, nb.printed_value(Path(folder) / nb.RUN_LOG, "iref_ua"))


def prepare(folder, header, netlist, schematic=SCHEMATIC):
    parts = [(path, nb.read(path)) for path in schematic]
    text, _ = schematic_netlist(nb.read(netlist), parts)
    nb.write_run(folder, NOISE_DECK, header, text, NETLIST_FILE)


if __name__ == "__main__":
    nb.run(lambda: nb.bench(prepare, figures))
