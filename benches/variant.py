import argparse
import re
import shutil
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


class VariantError(ValueError):
    pass


def edit_line(line, changes):
    """The instance line with each change applied: NAME=VALUE sets a parameter, NAME*FACTOR scales it."""
    for change in changes:
        match = re.fullmatch(r"(\w+)(=|\*)(.+)", change)
        if not match:
            raise VariantError(f"'{change}' is neither NAME=VALUE nor NAME*FACTOR")
        name, operator, operand = match.groups()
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=Path, help="folder of the product netlists")
    parser.add_argument("target", type=Path, help="folder for the edited copies, emptied first")
    parser.add_argument("edits", nargs="*", metavar="FILE:INSTANCE:CHANGE[,CHANGE]", help="CHANGE is NAME=VALUE or NAME*FACTOR")
    arguments = parser.parse_args()

    netlists = sorted(arguments.source.glob("*.spice"))
    if not netlists:
        raise VariantError(f"no netlist in {arguments.source}")
    shutil.rmtree(arguments.target, ignore_errors=True)
    arguments.target.mkdir(parents=True)
    texts = {path.name: path.read_text() for path in netlists}
    for edit in arguments.edits:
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
