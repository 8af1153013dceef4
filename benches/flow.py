"""Flow bench: the control logic through the kit's OpenROAD flow, then each corner's timing on its own."""

import contextlib
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gerspan.flow_measure import (read_flow_area, read_route_violations, read_synthesis_period,  # noqa: E402
                                  read_timing)
from gerspan.measure import MeasurementError  # noqa: E402
from gerspan.spice import MachineSlot, cpu_seconds, run_folder  # noqa: E402

DESIGN = "gerspan_logic"
PLATFORM = "ihp-sg13g2"
# threads of the flow before detailed routing, and of detailed routing and the rest (FLOW_CORES overrides it)
PLACE_CORES = 2
ROUTE_CORES = int(os.environ.get("FLOW_CORES") or 4)
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class BenchError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not pathlib.Path(home, "Makefile").is_file():
        raise BenchError(f"FLOW_HOME ({home!r}) does not hold the OpenROAD flow")
    return pathlib.Path(home)


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, **(environment or {})})
    if result.returncode != 0:
        tail = "\n".join(pathlib.Path(log).read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")


def need(path, may_be_empty=False):
    if not path.is_file() or (path.stat().st_size == 0 and not may_be_empty):
        raise BenchError(f"the flow left no {path}")
    return path


def reference_period_ns():
    constraints = (ROOT / "flow" / "constraint.sdc").read_text()
    match = re.search(r"^create_clock -name ref_clk -period (\S+)", constraints, flags=re.MULTILINE)
    if not match:
        raise BenchError("flow/constraint.sdc does not create ref_clk")
    return float(match.group(1))


def corner_timing(folder, results, corner):
    log = folder / f"timing_{corner}.log"
    environment = {
        "GERSPAN_CORNER": corner,
        "GERSPAN_LIBERTY": str(need(flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner])),
        "GERSPAN_ODB": str(need(results / "6_final.odb")),
        "GERSPAN_SPEF": str(need(results / "6_final.spef")),
        "GERSPAN_SDC": str(ROOT / "flow" / "constraint.sdc"),
        "GERSPAN_DIR": str(folder),
    }
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(ROOT / "flow" / "timing.tcl")],
        log, environment)
    return read_timing(log.read_text(errors="replace"), corner)


def bench():
    folder = run_folder("flow")
    started = cpu_seconds(), time.time()

    # The flow runs in two parts: to global routing on PLACE_CORES threads, then detailed routing and the
    # rest on ROUTE_CORES, because the detailed router is the one stage that keeps many threads busy
    # (29.8 CPU minutes at 195% on two threads in the CI of 7044c46). Each part holds as many of the slots
    # that the benches' ngspice runs share as it has threads, and waits for them as urgent, because the
    # flow starts late in a sign-off and is one of its longest runs.
    for target, cores in (("grt", PLACE_CORES), ("finish", ROUTE_CORES)):
        with contextlib.ExitStack() as held:
            for _ in range(min(cores, MachineSlot().count)):
                held.enter_context(MachineSlot(urgent=True))
            run([str(ROOT / "flow" / "run.sh"), str(folder), target], folder / f"flow_{target}.log",
                {"FLOW_CORES": str(cores)})
    flow_wall = time.time() - started[1]
    flow_cpu = cpu_seconds() - started[0]

    subfolder = pathlib.Path(PLATFORM) / DESIGN / "base"
    results = folder / "results" / subfolder
    reports = folder / "reports" / subfolder
    logs = folder / "logs" / subfolder

    read_synthesis_period(need(results / "clock_period.txt").read_text(), reference_period_ns())
    # A clean route leaves an empty report, which the router's own count in its log must confirm.
    violations = read_route_violations(need(reports / "5_route_drc.rpt", True).read_text(errors="replace"),
                                       need(logs / "5_2_route.log").read_text(errors="replace"))
    area = read_flow_area(need(logs / "6_report.log").read_text(errors="replace"))
    timing = {corner: corner_timing(folder, results, corner) for corner in ("slow", "fast")}

    print(f"cells = {area['cells']}")
    print(f"cell_area_um2 = {area['cell_area_um2']:.0f}")
    print(f"utilisation_pct = {area['utilisation_pct']:.1f}")
    print(f"drc_violations = {violations['drc']}")
    print(f"antenna_violations = {violations['antenna']}")
    print(f"route_violations = {violations['drc'] + violations['antenna']}")
    for corner in ("slow", "fast"):
        print(f"{corner}_setup_slack_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"{corner}_hold_slack_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"derate_pct = {min(timing[corner]['derate_pct'] for corner in timing):.2f}")
    print(f"flow_wall_seconds = {flow_wall:.0f}")
    print(f"flow_cpu_seconds = {flow_cpu:.0f}")
    print(f"cpu_seconds = {cpu_seconds() - started[0]:.0f}")
    print(f"wall_seconds = {time.time() - started[1]:.0f}")


def main(arguments):
    if arguments:
        print("usage: flow.py (works in $SIGNOFF_DIR, or build/flow by hand)", file=sys.stderr)
        sys.exit(2)
    try:
        bench()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main(sys.argv[1:])
