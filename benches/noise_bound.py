from pathlib import Path

import netlist_bench as nb
import post_noise

NOISE_DECK = nb.ROOT / "benches" / "noise.sp"
NETLIST_FILE = "cells_pre_layout.spice"


def figures(folder):
    return post_noise.with_reference(folder, nb.printed_value(Path(folder) / nb.RUN_LOG, "iref_ua"))


def prepare(folder, header, netlist):
    text, _ = nb.pre_layout_netlist(nb.read(netlist))
    nb.write_run(folder, NOISE_DECK, header, text, NETLIST_FILE)


if __name__ == "__main__":
    nb.run(lambda: nb.bench(prepare, figures))
