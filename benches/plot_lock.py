#!/usr/bin/env python3
"""Plot the lock transient from the phase-error table that the loop bench writes.

Usage: plot_lock.py RUN_FOLDER OUTPUT.png [settling|full]
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gerspan.plot_title import commit  # noqa: E402

TITLES = {
    "settling": "loop bench settling run at {corner}, commit {commit}\nschematic PFD, pump, filter and bias "
                "on transistors, oscillator from its description at the lock band, ideal divider",
    "full": "make loop-full at {corner}, commit {commit}\nevery block of the schematic on transistors, "
            "MASH 1-1 in d_cosim",
}


def main(folder, output, run="settling"):
    if run not in TITLES:
        raise SystemExit(f"unknown run {run!r}: " + " or ".join(TITLES))
    folder = pathlib.Path(folder)
    rows = list(csv.DictReader(open(folder / "phase_error.csv")))
    if len(rows) < 64:
        raise SystemExit(f"{folder}: too few cycles in phase_error.csv")
    time = np.array([float(row["t_ref_s"]) for row in rows]) * 1e6
    error = np.array([float(row["error_s"]) for row in rows]) * 1e12
    vtune = np.array([float(row["vtune_v"]) for row in rows])
    settled = error[-64:].mean()
    mean = np.convolve(error, np.ones(32) / 32, mode="valid")
    corner = folder.name

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(time, error - settled, ".", markersize=2, color="0.6", label="each reference cycle")
    top.plot(time[31:], mean - settled, color="C0", label="32-cycle mean")
    top.axhline(25, color="C3", linewidth=0.8, linestyle="--")
    top.axhline(-25, color="C3", linewidth=0.8, linestyle="--")
    top.set_ylabel("phase error from settled (ps)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time, vtune, color="C2")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("Lock transient, " + TITLES[run].format(corner=corner, commit=commit()), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    main(*sys.argv[1:])
