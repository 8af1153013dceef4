#!/usr/bin/env python3
"""Lock from reset (RTL around the model): python3 benches/plot_lock_reset.py RUN_FOLDER OUT.png [TITLE]."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gerspan.plot_title import commit  # noqa: E402

STATES = ["reset", "bias wait", "band search", "preset", "acquire", "locked", "loss of lock", "cal_fail",
          "lock_fail", "power-down"]


def read(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no cycles")
    columns = {name: [] for name in rows[0]}
    for row in rows:
        for name, value in row.items():
            columns[name].append(float(value) if value not in ("", "None") else float("nan"))
    return columns


def main(folder, out, title):
    data = read(pathlib.Path(folder) / "lock_history.csv")
    time = data["time_us"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)

    # phase error, clipped to the acquisition's scale
    top.plot(time, [value * 1e9 for value in data["phase_error"]], lw=0.6, color="tab:blue")
    top.set_ylabel("PFD error (ns)")
    top.set_ylim(-3, 3)
    top.grid(alpha=0.3)

    bottom.plot(time, data["vtune"], lw=0.8, color="tab:red")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time from reset release (us)")
    bottom.grid(alpha=0.3)

    # sequencer states as shaded spans
    start, state = time[0], data["state"][0]
    spans = []
    for moment, value in zip(time, data["state"]):
        if value != state:
            spans.append((start, moment, state))
            start, state = moment, value
    spans.append((start, time[-1], state))
    # labels alternate in height, because the preset span is short
    shades = {2: "0.85", 3: "0.75", 4: "0.93"}
    shaded = [(begin, end, int(value)) for begin, end, value in spans if int(value) in shades]
    for index, (begin, end, value) in enumerate(shaded):
        for axis in (top, bottom):
            axis.axvspan(begin, end, color=shades[value], lw=0)
        top.text((begin + end) / 2, 2.7 - 0.5 * (index % 2), STATES[value], ha="center", va="top", fontsize=7)
    locked = next((moment for moment, flag in zip(time, data["locked"]) if flag == 1), None)
    if locked is not None:
        for axis in (top, bottom):
            axis.axvline(locked, color="k", lw=0.8, ls="--")
        top.text(locked, -2.8, " locked", fontsize=7, va="bottom")

    top.set_title(f"{title}\ncommit {commit()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "Lock from reset, RTL around the model")
