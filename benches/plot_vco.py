"""Plot the vco bench's tuning table: python3 benches/plot_vco.py TABLE.csv CORNER OUTPUT.png [RUN]"""

import csv
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gerspan.plot_title import commit  # noqa: E402

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff/gerspan.limits.toml"


def corner_temperature(corner):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if corner not in corners:
        raise SystemExit(f"no corner {corner} in {LIMITS.name}")
    return float(corners[corner]["temp"])


def main(table_path, corner, output, run="vco bench"):
    temp = corner_temperature(corner)
    curves = {}
    with open(table_path, newline="") as handle:
        for row in csv.DictReader(handle):
            # The drift runs at other temperatures share the table and are left out here.
            if float(row["temp_c"]) != temp:
                continue
            curves.setdefault(int(row["band"]), []).append((float(row["vtune_v"]), float(row["frequency_ghz"])))
    if len(curves) != 8:
        raise SystemExit(f"{table_path}: {len(curves)} bands at {temp:g} C, 8 expected")

    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([v for v, _ in points], [f for _, f in points], marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(3.75, 3.90, color="0.85", zorder=0, label="3.75 to 3.90 GHz")
    axes.axhline(3.84, color="0.4", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning at {corner}, {run}\ncommit {commit()}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
