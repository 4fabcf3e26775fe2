"""The lone strip's column bench keeps the benches' lane and column sequence."""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _read(name):
    with open(os.path.join(ROOT, "benches", name)) as handle:
        return handle.read().splitlines()


def _lane(lines):
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt lane "))
    end = next(k for k in range(start, len(lines)) if lines[k].strip() == ".ends")
    return lines[start:end + 1]


def test_lane_differs_only_in_the_strip():
    held, alone = _lane(_read("lane.spice")), _lane(_read("column_alone.sp"))
    assert len(held) == len(alone)
    differ = [(first, second) for first, second in zip(held, alone) if first != second]
    assert len(differ) == 1
    first, second = differ[0]
    assert first.startswith("xcol ") and first.split()[-1] == "gr_column_held"
    assert second.split()[:-1] == first.split()[:-1] and second.split()[-1] == "gr_column"


def test_sequence_is_the_column_bench():
    column = _read("column.sp")
    alone = _read("column_alone.sp")
    body = column[column.index(".include $ROOT/spice/gr_column.spice"):]
    assert alone[-len(body):] == body
