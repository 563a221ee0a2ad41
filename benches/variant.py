import argparse
import math
import re
import shutil
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUED = "rlck"                               # elements whose value is the word after their nodes
COIL = "gantank_inductor.spice"
QUALITY_FREQUENCY = 2.6e9


class VariantError(ValueError):
    pass


def edit_value(line, operator, operand):
    """The line of an R, L, C or K element with its value set or scaled."""
    words = line.split()
    if words[0][0].lower() not in VALUED or len(words) < 4:
        raise VariantError(f"'{line.strip()}' is no R, L, C or K element with a value")
    match = re.fullmatch(rf"({NUMBER})([a-z]*)", words[3], flags=re.I)
    if not match:
        raise VariantError(f"the value '{words[3]}' of '{line.strip()}' is no number")
    if operator == "*":
        operand = f"{float(match[1]) * float(operand):.6g}{match[2]}"
    head = re.match(r"\s*(?:\S+\s+){3}", line)[0]
    return head + operand + line[len(head) + len(words[3]):]


def edit_line(line, changes):
    """The instance line with each change applied: NAME=VALUE sets a parameter, NAME*FACTOR scales it.

    The name value stands for the bare value of an R, L, C or K element.
    """
    for change in changes:
        match = re.fullmatch(r"(\w+)(=|\*)(.+)", change)
        if not match:
            raise VariantError(f"'{change}' is neither NAME=VALUE nor NAME*FACTOR")
        name, operator, operand = match.groups()
        if name.lower() == "value":
            line = edit_value(line, operator, operand)
            continue
        pattern = rf"(?<=\s){name}=({NUMBER})([a-z]*)(?=\s|$)"
        found = re.findall(pattern, line, flags=re.I)
        if len(found) != 1:
            raise VariantError(f"{len(found)} settings of {name} in '{line.strip()}'")
        if operator == "*":
            value, suffix = found[0]
            operand = f"{float(value) * float(operand):.6g}{suffix}"
        line = re.sub(pattern, lambda _: f"{name}={operand}", line, flags=re.I)
    return line


def apply(text, instance, changes):
    lines = text.split("\n")
    hits = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise VariantError(f"{len(hits)} lines for instance {instance}")
    if lines[hits[0] + 1:hits[0] + 2] and lines[hits[0] + 1].lstrip().startswith("+"):
        raise VariantError(f"{instance} continues on the next line, which is not edited")
    comment = lines[hits[0]].find(";")
    body, tail = (lines[hits[0]], "") if comment < 0 else (lines[hits[0]][:comment], lines[hits[0]][comment:])
    lines[hits[0]] = edit_line(body, changes) + tail
    return "\n".join(lines)


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg]?)[a-z]*", word, flags=re.I)
    if not match:
        raise VariantError(f"'{word}' is no number")
    return float(match[1]) * SCALES[match[2].lower()]


def element_values(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() in VALUED:
            found[words[0].lower()] = spice_number(words[3])
    return found


def coil_edits(text, inductance, quality):
    """Edits of the inductor model for a differential inductance and its Q at QUALITY_FREQUENCY.

    Both halves scale with the inductance, and the series resistance is split between r1 and r2 as
    the model splits it. The winding capacitance stays.
    """
    values = element_values(text)
    try:
        first, second, coupling, resistance_a, resistance_b = (values[name] for name in ("l1", "l2", "k12", "r1", "r2"))
    except KeyError as missing:
        raise VariantError(f"{COIL} has no element {missing.args[0]}") from None
    if inductance <= 0 or quality <= 0:
        raise VariantError(f"a coil of {inductance:g} H and Q {quality:g} is not a coil")
    differential = first + second + 2 * coupling * math.sqrt(first * second)
    scale = inductance / differential
    resistance = 2 * math.pi * QUALITY_FREQUENCY * inductance / quality
    share = resistance_a / (resistance_a + resistance_b)
    return [f"{COIL}:l1:value={first * scale:.6g}", f"{COIL}:l2:value={second * scale:.6g}",
            f"{COIL}:r1:value={resistance * share:.6g}", f"{COIL}:r2:value={resistance * (1 - share):.6g}"]


def coil(text):
    parts = text.split(",")
    try:
        inductance, quality = (float(part) for part in parts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not INDUCTANCE,Q") from None
    return inductance, quality


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path, help="folder of the product netlists")
    parser.add_argument("target", type=Path, help="folder for the edited copies, emptied first")
    parser.add_argument("edits", nargs="*", metavar="FILE:INSTANCE:CHANGE[,CHANGE]", help="CHANGE is NAME=VALUE or NAME*FACTOR")
    parser.add_argument("--coil", type=coil, metavar="INDUCTANCE,Q", help=f"differential inductance in H, and Q at {QUALITY_FREQUENCY:g} Hz")
    arguments = parser.parse_args()

    netlists = sorted(arguments.source.glob("*.spice"))
    if not netlists:
        raise VariantError(f"no netlist in {arguments.source}")
    shutil.rmtree(arguments.target, ignore_errors=True)
    arguments.target.mkdir(parents=True)
    texts = {path.name: path.read_text() for path in netlists}
    edits = list(arguments.edits)
    if arguments.coil:
        if COIL not in texts:
            raise VariantError(f"no {COIL} in {arguments.source}")
        edits += coil_edits(texts[COIL], *arguments.coil)
    for edit in edits:
        parts = edit.split(":")
        if len(parts) != 3 or parts[0] not in texts:
            raise VariantError(f"'{edit}' is not FILE:INSTANCE:CHANGES with a file of {arguments.source}")
        texts[parts[0]] = apply(texts[parts[0]], parts[1], parts[2].split(","))
    for name, text in texts.items():
        (arguments.target / name).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"variant: {error}")
