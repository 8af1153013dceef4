"""Figures of the crossing runs judged against the specification's rows, as a markdown table."""

import csv
import json
import math
import pathlib
import re
import tomllib

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    pass


def load_config(path, root=None):
    """Rows and corners of a signoff configuration and every file it includes.

    Paths of includes are taken from the project's root, which is the configuration's grandparent unless
    given.
    """
    path = pathlib.Path(path)
    root = pathlib.Path(root) if root else path.resolve().parent.parent
    rows, corners, seen = [], {}, set()

    def read(file):
        if file in seen:
            raise CrossingError(f"{file} is included twice")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"can't read {file}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read((root / name).resolve())
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
                raise CrossingError(f"{file.name}: a row without a name, figure or limit: {row}")
            rows.append(row)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner

    read(path.resolve())
    return {"rows": rows, "corners": corners}


def rows_for(config, figure, corner):
    """Rows that hold the figure at the corner; mismatch rows are left out, since the runs take no samples."""
    return [row for row in config["rows"] if row["figure"] == figure and "samples" not in row
            and corner in row.get("corners", [corner])]


def parse_figures(text):
    """`name = number` lines of a bench's output, each name with every value printed under it, in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingError(f"garbled figure line: {line.strip()}") from None
        figures.setdefault(match.group(1), []).append(value)
    return figures


def read_values(path, corner):
    """signoff's values.csv: each row's values at one corner."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise CrossingError(f"{path}: not a values table (columns {reader.fieldnames})")
            for line in reader:
                if line["where"] != corner:
                    continue
                try:
                    values.setdefault(line["row"], []).append(float(line["value"]))
                except (TypeError, ValueError):
                    raise CrossingError(f"{path}: garbled value {line['value']!r} of row {line['row']}") from None
    except OSError as error:
        raise CrossingError(f"can't read {path}: {error}") from None
    return values


def extracted_cells(folder):
    """Cells that a run simulated from their layout: signoff names the others' netlists CELL.schematic.spice."""
    files = sorted(pathlib.Path(folder).glob("*.spice"))
    if not files:
        raise CrossingError(f"no netlist in {folder}")
    return {path.name.split(".")[0] for path in files if not path.name.endswith(".schematic.spice")}


def ngspice_steps(folder):
    """Time steps summed over the ngspice logs under folder that report them, and how many did."""
    steps = logs = 0
    for log in sorted(pathlib.Path(folder).rglob("*.log")):
        found = [line for line in log.read_text(errors="replace").splitlines()
                 if line.strip().startswith("Transient timepoints")]
        for line in found:
            try:
                steps += int(line.split("=")[1])
            except (IndexError, ValueError):
                raise CrossingError(f"{log}: unreadable step count: {line.strip()}") from None
        logs += bool(found)
    return steps, logs


def failure_reason(text):
    """The line that says why a run failed: a bench's own failure line, else the last line printed."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in reversed(lines):
        if "failed" in line or "Error" in line or "error" in line:
            return line
    return lines[-1] if lines else "no output"


def read_run(record_path, bench, corner, root):
    """One crossing run as recorded by the runner: its status, printed figures and signoff's row values."""
    run = {"bench": bench, "corner": corner, "record": None, "figures": {}, "values": {},
           "extracted": set(), "reason": None}
    record_path = pathlib.Path(record_path)
    if not record_path.exists():
        run["reason"] = "no record of a run"
        return run
    try:
        record = json.loads(record_path.read_text())
    except json.JSONDecodeError as error:
        run["reason"] = f"garbled run record: {error}"
        return run
    run["record"] = record
    root = pathlib.Path(root)
    log = root / record["log"]
    folder = root / record["out"] / "spec"
    output = root / record["out"] / "spec" / bench / corner / "command.log"
    # signoff sim exits 1 for a missed row as well as for a failed bench, which it reports by name
    printed = log.read_text(errors="replace") if log.exists() else ""
    failed = [line.strip() for line in printed.splitlines() if f"the command of bench {bench} exited with" in line]
    if failed or record["exit"] not in (0, 1):
        text = output.read_text(errors="replace") if output.exists() else ""
        run["reason"] = f"exit {record['exit']}: {failed[0] if failed else failure_reason(text + chr(10) + printed)}"
        return run
    try:
        run["figures"] = parse_figures(output.read_text(errors="replace"))
        run["values"] = read_values(folder / "values.csv", corner)
        run["extracted"] = extracted_cells(root / record["out"] / "netlists")
    except (OSError, CrossingError) as error:
        run["reason"] = str(error)
        return run
    if not run["figures"]:
        run["reason"] = "the bench printed no figure"
    return run


def limit_text(rows):
    binding, stretch = [], []
    for row in rows:
        if "min" in row and "max" in row:
            text = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            text = f"at least {row['min']:g}"
        else:
            text = f"at most {row['max']:g}"
        (stretch if row.get("stretch") else binding).append(text)
    text = ", ".join(dict.fromkeys(binding))
    if stretch:
        text += f" (stretch {', '.join(dict.fromkeys(stretch))})"
    return text.strip()


def excess(value, row):
    """How far value lies outside the row's limits; zero or less inside, infinite for a non-number."""
    if not math.isfinite(value):
        return math.inf
    over = []
    if "min" in row:
        over.append(row["min"] - value)
    if "max" in row:
        over.append(value - row["max"])
    return max(over)


def judge(values, rows):
    """The worst value against the binding rows, and whether every value holds every binding row.

    Stretch rows are reported apart and gate nothing. With no binding row the last value is shown.
    """
    if not values:
        raise CrossingError("no value to judge")
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    if not binding:
        return values[-1], None, None
    worst = max(values, key=lambda value: max(excess(value, row) for row in binding))
    met = all(excess(value, row) <= 0 for value in values for row in binding)
    stretch_met = all(excess(value, row) <= 0 for value in values for row in stretch) if stretch else None
    return worst, met, stretch_met


def figure_values(run, figure, rows):
    """Values of a figure in a run: signoff's recorded row values where a row names it, else as printed."""
    name = figure.split(".", 1)[1]
    if rows:
        recorded = [value for row in rows for value in run["values"].get(row["name"], [])]
        return recorded, None if recorded else "no value recorded by signoff"
    printed = run["figures"].get(name, [])
    return printed, None if printed else "not printed"


def cell(run, figure, rows):
    """A table cell and whether it is a miss."""
    if run is None:
        return "not planned", False
    if run["reason"]:
        return "**miss** (run failed)" if run["record"] else "**miss** (not run)", True
    values, missing = figure_values(run, figure, rows)
    if missing:
        return f"**miss** ({missing})" if rows else missing, bool(rows)
    worst, met, stretch_met = judge(values, rows)
    text = f"{worst:.5g}"
    if met is None:
        return text, False
    if not met:
        return f"**miss** {text}", True
    return text + (" pass, stretch missed" if stretch_met is False else " pass"), False


def figure_order(runs, config, bench):
    """Every figure of a bench, in the order printed, then the row figures no run printed."""
    names = []
    for run in runs:
        if run["bench"] == bench:
            names += [f"{bench}.{name}" for name in run["figures"]]
    names += [row["figure"] for row in config["rows"] if row["figure"].split(".", 1)[0] == bench]
    return list(dict.fromkeys(names))


def run_misses(run, config):
    """A run's misses as (bench, corner, figure or None for the run, reason).

    A run that signoff ended with exit 1 must show a miss here, or the run itself is one.
    """
    bench, corner = run["bench"], run["corner"]
    if run["reason"]:
        return [(bench, corner, None, run["reason"])]
    found = []
    for figure in figure_order([run], config, bench):
        text, missed = cell(run, figure, rows_for(config, figure, corner))
        if missed:
            found.append((bench, corner, figure, text))
    if run["record"]["exit"] != 0 and not found:
        found.append((bench, corner, None, f"signoff exit {run['record']['exit']} with every row here met"))
    return found


def misses(runs, config):
    return [miss for run in runs for miss in run_misses(run, config)]


def corner_text(entry):
    vdd33 = entry.get("params", {}).get("vdd33")
    supply = f"{entry['vdd']:g} V" if vdd33 is None else f"{entry['vdd']:g} and {vdd33:g} V"
    kinds = {kind: entry.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    if len(set(kinds.values())) == 1:
        passives = f"res, cap and hbt {kinds['res']}"
    else:
        passives = ", ".join(f"{kind} {value}" for kind, value in kinds.items())
    return f"{entry.get('process', 'tt')}, {supply}, {entry['temp']:g} C, {passives}"


def table(runs, config, corners, title="make crossings", shown=None):
    """The crossings table: a row for each bench figure, a column for each crossing, then each run's cost.

    With shown, only the figures that a row judges and those named in shown are listed.
    """
    by_key = {(run["bench"], run["corner"]): run for run in runs}
    benches = list(dict.fromkeys(run["bench"] for run in runs))
    missing = [name for name in corners if name not in config["corners"]]
    if missing:
        raise CrossingError("crossings not in the configuration: " + ", ".join(missing))

    lines = ["| Corner | Process, supplies, temperature, passives and HBTs | Run |", "|---|---|---|"]
    for name in corners:
        finished = sorted({run["record"]["finished"] for run in runs
                           if run["corner"] == name and run["record"]})
        extracted = sorted({drawn for run in runs if run["corner"] == name for drawn in run["extracted"]})
        when = " to ".join(dict.fromkeys([finished[0], finished[-1]])) if finished else "not run"
        netlist = f"schematic, {' and '.join(extracted)} extracted where a bench holds it" if extracted else "schematic"
        run_text = f"{title}, {when}, {netlist}" if finished else "not run"
        lines.append(f"| {name} | {corner_text(config['corners'][name])} | {run_text} |")

    lines += ["", "| Figure | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench in benches:
        for figure in figure_order(runs, config, bench):
            limits = {limit_text(rows_for(config, figure, name)) for name in corners}
            limits.discard("")
            if shown is not None and not limits and figure not in shown:
                continue
            row = [figure, "; ".join(sorted(limits))]
            for name in corners:
                run = by_key.get((bench, name))
                row.append(cell(run, figure, rows_for(config, figure, name))[0])
            lines.append("| " + " | ".join(row) + " |")

    lines += ["", "| Bench | Corner | Exit | CPU s | ngspice steps | Wall s | Failure |",
              "|---|---|---|---|---|---|---|"]
    for run in runs:
        record = run["record"]
        if record is None:
            lines.append(f"| {run['bench']} | {run['corner']} | none | | | | **miss**: {run['reason']} |")
            continue
        steps = f"{record['steps']} ({record['logs_with_steps']} logs)" if record["logs_with_steps"] else "not reported"
        reason = "; ".join(f"**miss**: {text}" for _, _, figure, text in run_misses(run, config) if figure is None)
        lines.append(f"| {run['bench']} | {run['corner']} | {record['exit']} | {record['cpu_s']:.0f} | {steps} "
                     f"| {record['wall_s']:.0f} | {reason} |")

    found = misses(runs, config)
    lines += ["", f"{len(found)} misses." if found else "No miss."]
    return "\n".join(lines) + "\n"
