#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py   parallel fingers of an extraction joined into devices
# ----------------------------------------------------------------------------
"""Writes the netlist that the benches simulate for a drawn cell.

    python3 scripts/merge_parallel.py build/extracted/ccia.spice ccia build/pex/ccia.spice

Magic extracts every finger of a transistor as a device of its own, which
triples the MOSFETs of the CCIA and doubles the cost of a whole-circuit
clock. Transistors of one model with the same gate, body, length and channel
nets become one device whose width, finger count and junction areas are the
sums, the form the schematic itself uses (so mismatch scales with the total
area, as it would not with m). Capacitor units between the same two nets
become one instance with mf and m equal to their count, whose mismatch the
kit's model divides by the root of mf, as for that many separate units.
Capacitor units with both plates on one net (the shorted dummies) are
dropped. Every parasitic capacitor is kept.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import netlist  # noqa: E402


class MergeError(Exception):
    """The netlist cannot be merged as asked."""


def _device(words):
    """(nodes, model, {parameter: text}) of an X line."""
    named = next((index for index, word in enumerate(words) if "=" in word), len(words))
    plain, rest = words[1:named], words[named:]
    parameters = {}
    for word in rest:
        if "=" not in word:
            raise MergeError(f"{words[0]}: unparsed word {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if len(plain) < 2:
        raise MergeError(f"{words[0]}: no nodes and model")
    return plain[:-1], plain[-1], parameters


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _number(device, parameters, key, default=None):
    """A parameter as a float; SPICE suffixes (k, meg, u) and quotes are read."""
    if key not in parameters:
        if default is None:
            raise MergeError(f"{device} has no {key}")
        return default
    text = parameters[key].strip("'\"").lower()
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text)
    if not found:
        raise MergeError(f"{device}: {key}={parameters[key]!r} is no number")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def merge(text, cell):
    lines = netlist.logical_lines(text)
    start, end, _ = netlist.subckt(lines, cell, MergeError)

    groups, order, kept = {}, [], []
    units, unit_order = {}, []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            kept.append(line)
            continue
        nodes, model, parameters = _device(words)
        if "cap_mim" in model and len(nodes) == 2 and nodes[0] == nodes[1]:
            continue
        if "cap_mim" in model:
            if len(nodes) != 2:
                raise MergeError(f"{words[0]}: a capacitor unit needs two nodes")
            key = (model, nodes[0], nodes[1], parameters.get("w"), parameters.get("l"))
            if key not in units:
                units[key] = [words[0], 0]
                unit_order.append(key)
            units[key][1] += 1
            continue
        if "fet" not in model:
            kept.append(line)
            continue
        if len(nodes) != 4:
            raise MergeError(f"{words[0]}: a transistor needs four nodes")
        drain, gate, source, body = nodes
        first, second = sorted((drain, source))
        key = (model, gate, body, first, second, parameters.get("l"))
        flipped = drain != first
        width = _number(words[0], parameters, "w")
        fingers = _number(words[0], parameters, "nf", 1.0)
        areas = [_number(words[0], parameters, name, 0.0) for name in ("ad", "as", "pd", "ps")]
        if flipped:
            areas = [areas[1], areas[0], areas[3], areas[2]]
        if key not in groups:
            groups[key] = {"name": words[0], "w": 0.0, "nf": 0.0, "areas": [0.0] * 4}
            order.append(key)
        group = groups[key]
        group["w"] += width
        group["nf"] += fingers
        group["areas"] = [total + part for total, part in zip(group["areas"], areas)]

    merged = []
    for key in order:
        model, gate, body, first, second, length = key
        group = groups[key]
        drain_area, source_area, drain_perimeter, source_perimeter = group["areas"]
        merged.append(f"{group['name']} {first} {gate} {second} {body} {model} w={group['w']:.6g} l={length} "
                      f"nf={group['nf']:.0f} ad={drain_area:.6g} as={source_area:.6g} "
                      f"pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")
    for key in unit_order:
        model, top, bottom, width, length = key
        name, count = units[key]
        merged.append(f"{name} {top} {bottom} {model} w={width} l={length} mf={count} m={count}")
    return "\n".join(lines[:start + 1] + merged + kept + lines[end:]) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: merge_parallel.py EXTRACTED CELL OUTPUT")
    source, cell, target = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    if not source.is_file():
        sys.exit(f"{source} is missing: run signoff extract first")
    text = merge(source.read_text(), cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell}, Magic's extraction with parallel fingers merged by scripts/merge_parallel.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
