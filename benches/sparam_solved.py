import netlist_bench as nb
import sparam_bound

NETLIST_FILE = "cells.spice"


def prepare(folder, header, netlist):
    nb.write_run(folder, sparam_bound.SPARAM_DECK, header, nb.read(netlist), NETLIST_FILE,
                 lambda lines: nb.own_loss_deck(lines)[0])


if __name__ == "__main__":
    nb.run(lambda: nb.bench(prepare, sparam_bound.figures))
