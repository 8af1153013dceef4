#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI (make crossings).

Usage: crossings.py [--bench NAME ...] [--corner NAME ...] [--table]
"""

import argparse
import datetime
import json
import os
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gerspan import crossings  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build/crossings"

CORNERS = ("ss_cold", "ff_hot", "ss_bcs", "ff_wcs")

# The model bench's figures move with the loop gain, which only the passive crossings push to its ends
BENCHES = {
    "bias": CORNERS,
    "cp": CORNERS,
    "vco": CORNERS,
    "divider_short": CORNERS,
    "pump": CORNERS,
    "model": ("ss_bcs", "ff_wcs"),
}

# Figures with no row that the short table keeps beside the judged ones
SHOWN = ("bias.icp_r1_v", "cp.icp_ua", "vco.kvco_lock_mhz_v", "divider_short.tank_swing_mv",
         "pump.late_threshold_ps", "model.kvco_mhz_v", "model.icp_up_ua", "model.r1_kohm",
         "model.pump_slope_ratio", "model.bandwidth_dc_mhz", "model.phase_margin_dc_deg")

# The vco bench runs two ngspice processes of its own, so it takes both slots
SLOTS = 2
WEIGHT = {"vco": 2}


def jobs(benches, corners):
    """Bench and corner pairs in running order: the model's two first, then corner by corner, and the vco
    bench's four last, since each takes both slots."""
    order = [("model", corner) for corner in BENCHES["model"]]
    order += [(bench, corner) for corner in CORNERS for bench in BENCHES if bench not in ("model", "vco")]
    order += [("vco", corner) for corner in CORNERS]
    return [(bench, corner) for bench, corner in order
            if bench in benches and corner in corners and corner in BENCHES[bench]]


def sim_folder(bench, corner):
    return ROOT / f"build/signoff/crossings.sim.{bench}.{corner}"


def tree_state():
    """The commit and the bench, circuit and measurement files that differ from it, as the run saw them."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "benches", "circuits", "gerspan", "signoff"],
                            cwd=ROOT, capture_output=True, text=True)
    if head.returncode or status.returncode:
        return {"head": "unknown", "changed": []}
    return {"head": head.stdout.strip(), "changed": sorted(line[3:] for line in status.stdout.splitlines())}


def start(bench, corner):
    log = OUT / "logs" / f"{bench}.{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(sim_folder(bench, corner).relative_to(ROOT))]
    handle = open(log, "w")
    process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    handle.close()
    print(f"started {bench} at {corner}", flush=True)
    return process, command, log, time.monotonic(), tree_state()


def finish(bench, corner, command, log, began, tree, status, usage):
    """Write the run's record beside its log: exit status, CPU of signoff and every child, steps."""
    cpu = usage.ru_utime + usage.ru_stime
    steps, reported = crossings.ngspice_steps(sim_folder(bench, corner))
    record = {
        "bench": bench,
        "corner": corner,
        "command": " ".join(command),
        "exit": status,
        "cpu_s": round(cpu, 1),
        "wall_s": round(time.monotonic() - began, 1),
        "steps": steps,
        "logs_with_steps": reported,
        "finished": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "log": str(log.relative_to(ROOT)),
        "out": str(sim_folder(bench, corner).relative_to(ROOT)),
        "tree": tree,
    }
    path = OUT / "runs" / f"{bench}.{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    steps_text = f"{steps} steps in {reported} ngspice logs" if reported else "steps not reported"
    print(f"finished {bench} at {corner}: exit {status}, {cpu:.0f} CPU s, {steps_text}", flush=True)


def run_all(pending):
    """At most SLOTS ngspice processes at once, in the order given."""
    running = {}
    free = SLOTS
    while pending or running:
        while pending and WEIGHT.get(pending[0][0], 1) <= free:
            bench, corner = pending.pop(0)
            process, command, log, began, tree = start(bench, corner)
            running[process.pid] = (bench, corner, command, log, began, tree)
            free -= WEIGHT.get(bench, 1)
        pid, wait_status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, corner, command, log, began, tree = running.pop(pid)
        free += WEIGHT.get(bench, 1)
        finish(bench, corner, command, log, began, tree, os.waitstatus_to_exitcode(wait_status), usage)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", nargs="+", choices=sorted(BENCHES), default=sorted(BENCHES))
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--table", action="store_true", help="only rebuild the table from the recorded runs")
    options = parser.parse_args()

    if not options.table:
        run_all(jobs(options.bench, options.corner))

    config = crossings.load_config(ROOT / CONFIG)
    runs = [crossings.read_run(OUT / "runs" / f"{bench}.{corner}.json", bench, corner, ROOT)
            for bench, corners in BENCHES.items() for corner in corners]
    (OUT / "table.md").write_text(crossings.table(runs, config, CORNERS))
    short = crossings.table(runs, config, CORNERS, shown=SHOWN)
    (OUT / "rows.md").write_text(short)
    print(short)
    print(f"Every printed figure: {(OUT / 'table.md').relative_to(ROOT)}")
    return 1 if crossings.misses(runs, config) else 0


if __name__ == "__main__":
    sys.exit(main())
