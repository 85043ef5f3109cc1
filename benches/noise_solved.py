import netlist_bench as nb
import noise_bound

NETLIST_FILE = "cells.spice"


def prepare(folder, header, netlist):
    nb.write_run(folder, noise_bound.NOISE_DECK, header, nb.read(netlist), NETLIST_FILE,
                 lambda lines: nb.own_loss_deck(lines)[0])


if __name__ == "__main__":
    nb.run(lambda: nb.bench(prepare, noise_bound.figures))
