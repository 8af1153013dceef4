"""Highest input frequency at which the prescaler alone still divides with no error, by corner and netlist."""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import prescaler as bench  # noqa: E402
from gerspan import spice  # noqa: E402
from gerspan.divider_measure import MeasureError  # noqa: E402
from gerspan.prescaler_measure import fastest_clean  # noqa: E402

# Run by hand, outside signoff. Every point is the prescaler bench's clocked run on the same smallest tank
# swing, from one power-up run a corner, with mc from a strong kit buffer so that the counters' flip-flop
# does not set the limit.
CONFIG = spice.ROOT / "signoff/prescaler.toml"
EXTRACTED = spice.ROOT / "build/extracted/prescaler.spice"
CORNERS = ("ss_hot", "tt", "ff_cold")
START = 4.4e9
FIRST_STEP = 0.5e9
HIGHEST = 12e9
RESOLUTION = 0.25e9
MAX_POINTS = 10
TABLE_FIELDS = ["netlist", "corner", "clean_ghz", "failing_ghz", "points", "steps", "cpu_s"]
POINT_FIELDS = ["netlist", "corner", "frequency_ghz", "errors", "periods", "mc_margin_ps", "edge_offset_ps",
                "steps", "cpu_s", "note"]


def corner_setup(corner, netlist, folder):
    env = spice.corner_env(corner, folder, limits=CONFIG, config=CONFIG)
    if netlist == "extracted":
        if not EXTRACTED.exists():
            raise spice.SimulationError(f"{EXTRACTED} is missing: run make extracted first")
        # a copy, so that a new extraction during the sweep does not change its later points
        copy = pathlib.Path(env["dir"]) / "prescaler.extracted.spice"
        copy.write_text(EXTRACTED.read_text())
        env["netlist"] = str(copy)
    return env


def point(env, frequency, folder, startup):
    """One clocked run; a record that cannot be counted is a failure at that frequency, with its reason."""
    row = {"frequency_ghz": f"{frequency / 1e9:.4f}"}
    try:
        figures = bench.run_at(env, frequency, folder, startup, buffered=True)
    except MeasureError as error:
        steps, cpu = spice.usage((pathlib.Path(folder) / "prescaler.log").read_text(), "prescaler")
        row.update(errors="", periods="", mc_margin_ps="", edge_offset_ps="", steps=steps, cpu_s=f"{cpu:.1f}",
                   note=f"no clean count: {error}")
        return row, 1, steps, cpu
    row.update(errors=figures["errors"], periods=figures["periods"], mc_margin_ps=f"{figures['mc_margin_ps']:.1f}",
               edge_offset_ps=f"{figures['edge_offset_ps']:.1f}", steps=figures["steps"],
               cpu_s=f"{figures['cpu_s']:.1f}", note="")
    return row, figures["errors"], figures["steps"], figures["cpu_s"]


def sweep(corner, netlist, out):
    folder = out / netlist / corner
    env = corner_setup(corner, netlist, folder)
    startup, (steps, cpu) = bench.power_up(env, folder / "power_up", buffered=True)
    rows, points = [], []

    def visit(frequency):
        nonlocal steps, cpu
        row, errors, point_steps, point_cpu = point(env, frequency, folder / f"{frequency / 1e9:.4f}", startup)
        steps, cpu = steps + point_steps, cpu + point_cpu
        row.update(netlist=netlist, corner=corner)
        rows.append(row)
        points.append((frequency, errors))
        print(f"{netlist} {corner} {frequency / 1e9:.4f} GHz: {row['note'] or str(errors) + ' errors'}", flush=True)
        return errors

    # steps of 0.5, 1, 2 and 4 GHz to the first failure, then halve the interval down to 0.25 GHz
    low = high = None
    if not visit(START):
        low, step = START, FIRST_STEP
        while len(points) < MAX_POINTS and low + step <= HIGHEST:
            if visit(low + step):
                high = low + step
                break
            low, step = low + step, 2 * step
    while high is not None and high - low > RESOLUTION * 1.001 and len(points) < MAX_POINTS:
        middle = (low + high) / 2
        if visit(middle):
            high = middle
        else:
            low = middle

    clean = fastest_clean(points)
    first_failing = min((frequency for frequency, errors in points if errors), default=None)
    summary = {"netlist": netlist, "corner": corner,
               "clean_ghz": "none" if clean is None else f"{clean / 1e9:.4f}",
               "failing_ghz": f"above {points[-1][0] / 1e9:.4f}" if first_failing is None
               else f"{first_failing / 1e9:.4f}",
               "points": len(points), "steps": steps, "cpu_s": f"{cpu:.0f}"}
    return summary, rows


def merge(path, fields, new_rows):
    """Rows already in the file for other corners and netlists, then the new ones."""
    fresh = {(row["netlist"], row["corner"]) for row in new_rows}
    old = []
    if path.exists():
        with open(path, newline="") as handle:
            old = [row for row in csv.DictReader(handle) if (row["netlist"], row["corner"]) not in fresh]
    rows = old + new_rows
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)
    return rows


def markdown(rows):
    lines = ["| Netlist | Corner | Highest clean input (GHz) | First failing (GHz) | Points | Steps | CPU s |",
             "|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (row["netlist"] != "schematic", CORNERS.index(row["corner"]))):
        lines.append("| " + " | ".join(str(row[field]) for field in TABLE_FIELDS) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: all three")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--out", default=str(spice.ROOT / "build/prescaler_speed"))
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    for corner in arguments.corner or CORNERS:
        summary, rows = sweep(corner, arguments.netlist, out)
        merge(out / "points.csv", POINT_FIELDS, rows)
        table = merge(out / "speed.csv", TABLE_FIELDS, [summary])
        (out / "speed.md").write_text(markdown(table))
    print((out / "speed.md").read_text(), end="")
    return 0


if __name__ == "__main__":
    spice.bench_main("prescaler speed", main, MeasureError)
