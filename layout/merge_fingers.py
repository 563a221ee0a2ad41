"""Merge the fingers of each extracted MOS back into one device for simulation."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(words):
    name, drain, gate, source, bulk, model, *rest = words
    parameters = {}
    for item in rest:
        key, equals, value = item.partition("=")
        if not equals:
            raise MergeError(f"{name}: '{item}' is no parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{name}: no {key}")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """Lines of a flat netlist in, lines out. Shorted dummies are dropped and parallel fingers joined."""
    kept, groups, order = [], defaultdict(list), []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] in MOS_MODELS:
            device = parse_mos(words)
            _, drain, gate, source, bulk, model, parameters = device
            if drain == gate == source == bulk:
                continue

            # Fingers that share a diffusion swap drain and source, so the pair is unordered
            key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
            if key not in groups:
                order.append(key)
                kept.append(key)
            groups[key].append(device)
        else:
            kept.append(line)

    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        fingers = groups[item]
        name, drain, gate, source, bulk, model, first = fingers[0]
        area = defaultdict(float)
        perimeter = defaultdict(float)
        width = 0.0
        for _, finger_drain, _, finger_source, _, _, parameters in fingers:
            width += number(parameters["w"])
            area[finger_drain] += number(parameters.get("ad", "0"))
            area[finger_source] += number(parameters.get("as", "0"))
            perimeter[finger_drain] += number(parameters.get("pd", "0"))
            perimeter[finger_source] += number(parameters.get("ps", "0"))
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        others = " ".join(f"{key}={value}" for key, value in first.items() if key not in (*SIZES, "l", "ng"))
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={first['l']} ng={len(fingers)} "
                   f"ad={area[drain]:.6g} as={area[source]:.6g} pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}"
                   + (f" {others}" if others else ""))
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path, help="flat netlist from the extraction")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    lines = arguments.source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{arguments.source}: no .subckt")
    if any(line.startswith("+") for line in lines):
        raise MergeError(f"{arguments.source}: continuation lines are not read")
    merged = merge(lines)
    arguments.output.write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    print(f"{arguments.source}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    try:
        main()
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {error}")
