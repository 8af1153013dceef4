"""Plain bench decks under benches/: filled for a bench run, or run by hand at one corner.

A deck is an ordinary ngspice deck. Its line `.include corner.spice` stands for the corner's models,
the cells and the kit's standard cells, and each value a bench may change is a `.param NAME = VALUE`
line of its own, holding the value that a run by hand uses. A .control section reads those values
through `.csparam`, e.g. `tran $&step $&stop`. `$ROOT` stands for the project's root, as in signoff's
own decks, for the project's files that are not cells (`.include $ROOT/circuits/divider.sp`).

    python3 -m gerspan.deck bias_startup --corner ss_hot --param release=2u
"""

import argparse
import pathlib
import re
import subprocess
import sys

from gerspan.spice import ROOT, SimulationError, corner_env, preamble, write_spiceinit

DECKS = ROOT / "benches"
CORNER_LINE = ".include corner.spice"
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S.*?)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$", re.IGNORECASE)
NAMED = re.compile(r"\{(-?)(\w+)\}")


def path_of(name):
    path = DECKS / f"{name}.cir"
    if not path.exists():
        raise SimulationError(f"no deck {path.relative_to(ROOT)}")
    return path


def text_value(value):
    if isinstance(value, str):
        if not value or any(character.isspace() for character in value):
            raise SimulationError(f"parameter value {value!r} is empty or holds a space")
        return value
    return f"{value:.10g}"


def parameters(text):
    """The deck's `.param` lines as a dict of name to value text."""
    found = {}
    for line in text.splitlines():
        match = PARAM.match(line)
        if match:
            name = match.group(1).lower()
            if name in found:
                raise SimulationError(f"parameter {name} is set twice")
            found[name] = match.group(2)
    return found


def clock_points(edges, period, edge):
    """PWL points of a clock for an included data file: a rising edge at each time given, 50% duty and
    the given edge time, one cycle a line."""
    lines = []
    for rise in edges:
        fall = rise + period / 2
        lines.append(f"+ {rise:.6e} 0 {rise + edge:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + edge:.6e} 0\n")
    return "".join(lines)


def fill(name, env, inline=False, **values):
    """Text of benches/NAME.cir for a run at env's corner, with the given parameter values.

    Naming a parameter that the deck does not set, or a deck without its corner line, is an error,
    so that a renamed parameter never leaves a run at the deck's own value. With inline (True, or the
    names of some parameters), each {NAME} or {-NAME} of such a parameter that holds a plain number
    is written as that number. numparam reads some numbers one ulp away from the simulator's own
    reader (0.2120 is one), and a closed-loop run then takes other time steps, so a bench that must
    repeat a run written with literal numbers inlines them.
    """
    text = path_of(name).read_text()
    lines = text.splitlines()
    if lines.count(CORNER_LINE) != 1:
        raise SimulationError(f"{name}.cir must hold the line '{CORNER_LINE}' once")
    known = parameters(text)
    unknown = sorted(key for key in values if key.lower() not in known)
    if unknown:
        raise SimulationError(f"{name}.cir sets no parameter " + ", ".join(unknown))

    wanted = {key.lower(): text_value(value) for key, value in values.items()}
    chosen = set(known) if inline is True else {key.lower() for key in inline or ()}
    if chosen - set(known):
        raise SimulationError(f"{name}.cir sets no parameter " + ", ".join(sorted(chosen - set(known))))
    numbers = {key: value for key, value in {**known, **wanted}.items() if key in chosen and NUMBER.match(value)}

    def literal(match):
        value = numbers.get(match.group(2).lower())
        if value is None:
            return match.group(0)
        if not match.group(1):
            return value
        return value[1:] if value.startswith("-") else "-" + value.lstrip("+")

    out = []
    for line in lines:
        match = PARAM.match(line)
        if line == CORNER_LINE:
            out.append(preamble(env).rstrip("\n"))
        elif match and match.group(1).lower() in wanted:
            out.append(f".param {match.group(1)} = {wanted[match.group(1).lower()]}")
        elif match:
            out.append(line)
        else:
            out.append(NAMED.sub(literal, line.replace("$ROOT", str(ROOT))))
    return "\n".join(out) + "\n"


def by_hand(name, corner, folder, values):
    """Write the corner's files and the filled deck into folder and run ngspice there in batch mode."""
    env = corner_env(corner, folder)
    text = fill(name, env, **values)
    write_spiceinit(env["dir"])
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(text)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"]).returncode


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run one bench deck by hand at a corner of the limits file.")
    parser.add_argument("deck", help="name of benches/NAME.cir")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/deck/NAME-CORNER)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    options = parser.parse_args(arguments)
    values = {}
    for item in options.param:
        key, _, value = item.partition("=")
        if not key or not value:
            parser.error(f"--param {item!r} is not NAME=VALUE")
        values[key] = value
    folder = pathlib.Path(options.folder or ROOT / "build" / "deck" / f"{options.deck}-{options.corner}")
    try:
        return by_hand(options.deck, options.corner, folder, values)
    except SimulationError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
