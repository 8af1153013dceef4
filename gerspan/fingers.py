"""Extracted MOS fingers joined back into one instance with m.

Magic extracts every gate finger of a multi-finger MOS as its own instance, which multiplies the PSP
evaluations of a run by the finger count. Fingers of one model with the same gate, bulk, width and length
whose source and drain join the same two nets are one device in parallel: they become one instance with
m = count, and the per-finger junction areas and perimeters are averaged per net, so the totals stay the
same. Every other line passes through unchanged.
"""

import argparse
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def _device(line):
    """(name, nodes, model, parameters) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not MOS.match(positional[-1]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    if "m" in parameters:
        raise NetlistError(f"{words[0]} already carries m=")
    return words[0], positional[:4], positional[4], parameters


def merge(text):
    """The netlist with parallel MOS fingers joined; returns (text, instances before, instances after)."""
    groups, order, out = {}, [], []
    for line in text.splitlines():
        device = _device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        first, second = sorted((drain, source))
        areas = {"ad": parameters.get("ad"), "as": parameters.get("as"),
                 "pd": parameters.get("pd"), "ps": parameters.get("ps")}
        if drain != first:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        others = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION))
        key = (first, gate, second, bulk, model.lower(), others)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "areas": [], "slot": len(out)}
            order.append(key)
            out.append(None)
        groups[key]["areas"].append(areas)
    for key in order:
        group = groups[key]
        first, gate, second, bulk, _, others = key
        count = len(group["areas"])
        fields = [group["name"], first, gate, second, bulk, group["model"]]
        for quantity in JUNCTION:
            values = [areas[quantity] for areas in group["areas"]]
            if all(value is not None for value in values):
                mean = sum(_value(value) for value in values) / count
                fields.append(f"{quantity}={mean:.6g}")
            elif any(value is not None for value in values):
                raise NetlistError(f"{group['name']}: {quantity} given on some fingers only")
        fields += [f"{name}={value}" for name, value in others]
        if count > 1:
            fields.append(f"m={count}")
        out[group["slot"]] = " ".join(fields)
    before = sum(len(groups[key]["areas"]) for key in order)
    return "\n".join(out) + "\n", before, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    with open(arguments.extracted) as handle:
        text = handle.read()
    merged, before, after = merge(text)
    if before == 0:
        raise NetlistError(f"no MOS instance in {arguments.extracted}")
    with open(arguments.merged, "w") as handle:
        handle.write(merged)
    print(f"{arguments.merged}: {before} MOS fingers as {after} instances", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
