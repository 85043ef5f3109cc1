from pathlib import Path

import netlist_bench as nb
import post_noise

NOISE_DECK = nb.ROOT / "benches" / "noise.sp"
NETLIST_FILE = "cells_pre_layout.spice"


def figures(folder):
    folder = Path(folder)
    return post_noise.main(["", str(folder)]) + [("iref_ua", nb.printed_value(folder / nb.RUN_LOG, "iref_ua"))]


def prepare(folder, header, netlist):
    text, _ = nb.pre_layout_netlist(nb.read(netlist))
    nb.write_run(folder, NOISE_DECK, header, text, NETLIST_FILE)


def main():
    folder, header, netlist = nb.signoff_run()
    prepare(folder, header, netlist)
    nb.simulate(folder)
    return figures(folder)


if __name__ == "__main__":
    nb.run(main)
