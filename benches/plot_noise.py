"""Plot the jitter estimate's phase noise by source: python3 benches/plot_noise.py PHASE_NOISE.csv RUN OUTPUT.png

RUN names the run that wrote the table, and the title adds the commit. The model bench writes the table as
noise/phase_noise.csv in its folder, and `make model` draws doc/plots/phase_noise_CORNER.png from it.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gerspan.plot_title import commit  # noqa: E402

CURVES = [("vco_free_running_dbc_hz", "VCO, free running", ":"), ("vco_dbc_hz", "VCO", "-"),
          ("pump_dbc_hz", "pump and bias", "-"), ("filter_dbc_hz", "filter resistors", "-"),
          ("divider_pfd_dbc_hz", "divider and PFD", "-"), ("mash_dbc_hz", "MASH quantization", "-"),
          ("total_dbc_hz", "total", "-"), ("reference_dbc_hz", "reference, assumed crystal, not in the total", "--")]


def main(table_path, run_name, output):
    with open(table_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 10:
        raise SystemExit(f"{table_path}: {len(rows)} rows, too few for a spectrum")
    missing = [name for name, _, _ in CURVES if name not in rows[0]]
    if missing:
        raise SystemExit(f"{table_path}: no column {', '.join(missing)}")
    # thin the table to about 200 points a curve, which keeps the file small
    step = max(1, len(rows) // 200)
    rows = rows[::step] + ([rows[-1]] if (len(rows) - 1) % step else [])
    frequency = [float(row["frequency_hz"]) for row in rows]

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=80)
    for name, label, style in CURVES:
        width = 2 if name == "total_dbc_hz" else 1
        colour = "black" if name == "total_dbc_hz" else None
        axes.semilogx(frequency, [float(row[name]) for row in rows], style, linewidth=width, color=colour, label=label)
    axes.set_ylim(-180, -80)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from 3.84 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate ({run_name})\ncommit {commit()}, reference not in the total", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
