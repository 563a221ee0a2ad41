import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import measure


def cases(text):
    """Figures of a post log as (case, {name: value}), each case named by the line that closes its figures."""
    found, current = [], {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            name = name.strip()
            if not re.fullmatch(r"\w+", name):
                raise measure.MeasureError(f"unreadable figure line '{line}'")
            try:
                number = float(value)
            except ValueError:
                raise measure.MeasureError(f"{name}: '{value.strip()}' is no number") from None
            if not math.isfinite(number):
                raise measure.MeasureError(f"{name} = {number}")
            current[name] = number
        elif current and ":" in line:
            found.append((line.split(":")[0].strip(), current))
            current = {}
        elif line.strip():
            raise measure.MeasureError(f"unexpected line '{line}'")
    if current:
        raise measure.MeasureError(f"figures {', '.join(current)} are not closed by a case line")

    # A second script may add figures to a case that the first one printed
    merged = {}
    for case, figures in found:
        if twice := figures.keys() & merged.get(case, {}).keys():
            raise measure.MeasureError(f"{case} prints {', '.join(sorted(twice))} twice")
        merged.setdefault(case, {}).update(figures)
    return list(merged.items())


def row_limits(path, name):
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not {"min", "max"} & set(rows[0]):
        raise measure.MeasureError(f"{path}: no row {name} with a min or max")
    return rows[0].get("min", -math.inf), rows[0].get("max", math.inf)


def misses(case, figures, rules):
    """Each row that the case misses, as 'row figure value'. A rule 'CASE:FIGURE' holds only for that case."""
    found = []
    for key, (row, (low, high)) in rules.items():
        only, _, figure = key.rpartition(":")
        if only and only != case or figure not in figures:
            continue
        if not low <= figures[figure] <= high:
            found.append(f"{row} {figure} {figures[figure]:.6g}")
    return found


def table(lines, names, labelled=False):
    header = ["set"] * labelled + ["corner", "case", *names, "rows missed"]
    rows = [header] + [[*[label] * labelled, corner, case, *(f"{figures[name]:.5g}" if name in figures else "-" for name in names),
                        "; ".join(missed) or "none"]
                       for label, corner, case, figures, missed in lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, nargs="?", help="signoff's folder of the bench, one subfolder a corner")
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--set", nargs=4, action="append", default=[], dest="sets", metavar=("LABEL", "FOLDER", "CORNERS", "CASES"),
                        help="in place of FOLDER and corners: a labelled folder, its corners and the cases that each prints, with commas")
    parser.add_argument("--figures", required=True, help="figures that every case must print, with commas between them")
    parser.add_argument("--case", action="append", default=[], metavar="CASE=FIGURES", help="figures of one case in place of --figures")
    parser.add_argument("--cases", help="cases that every corner must print, with commas between them")
    parser.add_argument("--log", default="post.log", help="the log in each corner's folder: post.log of a deck, command.log of a command")
    parser.add_argument("--limits", help="limits file that holds the rows")
    parser.add_argument("--row", action="append", default=[], metavar="[CASE:]FIGURE=ROW", help="judge a figure against a row")
    parser.add_argument("--settled", action="append", default=[], metavar="[CASE:]FIGURE=LIMIT",
                        help="list a case as unsettled where the size of the figure passes the limit")
    parser.add_argument("--out", type=Path, help="also write the table here")
    arguments = parser.parse_args()

    names = arguments.figures.split(",")
    special = {}
    for entry in arguments.case:
        case, equals, figures = entry.partition("=")
        if not equals or not figures:
            raise measure.MeasureError(f"--case {entry}: not CASE=FIGURES")
        special[case] = figures.split(",")
    columns = list(dict.fromkeys(names + [name for figures in special.values() for name in figures]))
    if arguments.row and not arguments.limits:
        raise measure.MeasureError("--row needs --limits")
    rules = {}
    for rule in arguments.row:
        key, equals, row = rule.partition("=")
        if not equals or key.rpartition(":")[2] not in columns:
            raise measure.MeasureError(f"--row {rule}: not [CASE:]FIGURE=ROW with a figure of --figures")
        rules[key] = (row, row_limits(arguments.limits, row))
    for rule in arguments.settled:
        key, equals, limit = rule.partition("=")
        try:
            size = float(limit)
        except ValueError:
            size = math.nan
        if not equals or key.rpartition(":")[2] not in columns or not size > 0 or key in rules:
            raise measure.MeasureError(f"--settled {rule}: not [CASE:]FIGURE=LIMIT with a figure of --figures, a positive limit and no --row")
        rules[key] = ("unsettled", (-size, size))

    if arguments.sets and (arguments.folder or arguments.corners or arguments.cases):
        raise measure.MeasureError("give either FOLDER with its corners and --cases, or --set")
    if arguments.sets:
        groups = [(label, Path(folder), corners.split(","), expected.split(",")) for label, folder, corners, expected in arguments.sets]
    elif arguments.folder and arguments.corners:
        groups = [("", arguments.folder, arguments.corners, arguments.cases.split(",") if arguments.cases else None)]
    else:
        raise measure.MeasureError("no corner to collect")

    lines, errors = [], []
    for label, folder, corners, expected in groups:
        for corner in corners:
            log = folder / corner / arguments.log
            try:
                found = cases(log.read_text())
                labels = [case for case, _ in found]
                if expected and labels != expected:
                    raise measure.MeasureError(f"cases {labels} where {expected} are expected")
                if not found:
                    raise measure.MeasureError("no case")
                for case, figures in found:
                    if absent := [name for name in special.get(case, names) if name not in figures]:
                        raise measure.MeasureError(f"{case} lacks {', '.join(absent)}")
                    lines.append((label, corner, case, figures, misses(case, figures, rules)))
            except (OSError, measure.MeasureError) as error:
                errors.append(f"{label} {corner}: {error}".lstrip())

    text = table(lines, columns, bool(arguments.sets))
    missed = [f"{label} {corner} {case}: {miss}".lstrip() for label, corner, case, _, found in lines for miss in found]
    text += "\n\n" + ("\n".join(["rows missed:", *missed]) if missed else "no row missed") + "\n"
    if errors:
        text += "\n" + "\n".join(["runs that failed:", *errors]) + "\n"
    print(text, end="")
    if arguments.out:
        arguments.out.write_text(text)
    if errors:
        sys.exit(f"collect: {len(errors)} of {sum(len(group[2]) for group in groups)} corners failed")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"collect: {error}")
