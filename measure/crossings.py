"""python3 -m measure.crossings FOLDER --corners A,B --commit C BENCH...: the figures of the crossing records as tables."""

import argparse
import os
import re
import sys

from .data import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_record(path, bench):
    """Figures of each corner and the other lines worth reading, from what `signoff sim` printed for one bench.

    A line of the bench's own that is not all figures, and every row verdict, are kept as notes.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    figures, notes = {}, []
    figure_line = re.compile(rf"^{re.escape(bench)} (\w+): (.*)$")
    pair = re.compile(rf"^(\w+)=({NUMBER})$")
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            match = figure_line.match(line)
            found = [pair.match(item.strip()) for item in match.group(2).split(", ")] if match else []
            if match and all(found):
                corner = match.group(1)
                if corner in figures:
                    raise MeasureError(f"{path}: {corner} printed twice")
                figures[corner] = {item.group(1): float(item.group(2)) for item in found}
            elif match or line.startswith("row "):
                notes.append(line)
    return figures, notes


def cell(value):
    return f"{value:.5g}"


def bench_table(bench, figures, corners):
    names = []
    for corner in corners:
        for name in figures.get(corner, {}):
            if name not in names:
                names.append(name)
    lines = ["| " + " | ".join([bench] + list(corners)) + " |", "|" + "---|" * (len(corners) + 1)]
    for name in names:
        values = [cell(figures[corner][name]) if name in figures.get(corner, {}) else "none" for corner in corners]
        lines.append("| " + " | ".join([name] + values) + " |")
    if not names:
        lines.append("| no figure | " + " | ".join("none" for _ in corners) + " |")
    return "\n".join(lines)


def write_tables(folder, benches, corners, commit):
    """Write FOLDER/table.md and return the (bench, corner) pairs that gave no figures."""
    if not benches or not corners:
        raise MeasureError("no bench or no corner to tabulate")
    parts = [
        "# Figures at the crossings",
        "",
        f"Made by `make crossings` on commit {commit}, from BENCH.txt in this folder. "
        "A corner with no figures is marked none, and its record holds the reason. "
        "Each row below a table is judged at the crossings in place of its own corners, "
        "so a row that the specification gives at typical alone is only a reading here.",
    ]
    missing = []
    for bench in benches:
        figures, notes = read_record(os.path.join(folder, bench + ".txt"), bench)
        unknown = sorted(set(figures) - set(corners))
        if unknown:
            raise MeasureError(f"{bench}.txt: figures at corners that are not crossings: {', '.join(unknown)}")
        missing += [(bench, corner) for corner in corners if not figures.get(corner)]
        parts += ["", f"## {bench}", "", bench_table(bench, figures, corners)]
        if notes:
            parts += [""] + [f"- {note}" for note in notes]
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write("\n".join(parts) + "\n")
    return missing


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings")
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        missing = write_tables(arguments.folder, arguments.benches, corners, arguments.commit)
    except MeasureError as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1
    for bench, corner in missing:
        print(f"error: crossings: {bench} gave no figures at {corner}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
