import os

import rfmeasure as rf


def main(argv):
    path = os.path.join(rf.run_folder(argv), "noise.dat")
    arrays = rf.load_table(path, real=("frequency", "inoise_circuit"))
    rf.check_frequency(path, arrays["frequency"])
    return [("nf_db", rf.noise_figure_db(arrays["frequency"], arrays["inoise_circuit"], rf.CENTRE_HZ, path))]


def with_reference(folder, reference):
    """The noise figure of a run folder, and the reference current that its log printed."""
    return main(["", str(folder)]) + [("iref_ua", reference)]


if __name__ == "__main__":
    rf.run(main)
