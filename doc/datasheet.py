#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the records in runs/, with --typ the picture of one column run, or with
--pins the array's pin record."""

import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from measure.curves import EVENT_HEADER, SEQUENCE_HEADER, read_csv, sequence_curve  # noqa: E402
from measure.array import FULL_SCALE_TOLERANCE, HCG_FULL_SCALE, LCG_FULL_SCALE  # noqa: E402
from measure.data import MeasureError  # noqa: E402
from measure.power import average_power  # noqa: E402
from model.comparison import ComparisonError, corners_of, parse_record  # noqa: E402

DPI = 100
PNG_LIMIT = 100_000
CONFIGS = ("column", "gr_column", "col_sink", "bias", "ota", "sc_net")
STRIP_CONFIGS = ("column", "gr_column")
ARRAY_COLUMNS = 160
LEVEL_HEADER = ["lane", "col_step_v", "out_v", "in_span", "inl_pct"]
MODEL_HEADER = ["col_step_v", "out_v", "inl_pct"]
SETTLE_HEADER = ["time_us", "col_v", "out_v"]
LOOP_HEADER = ["frequency_hz", "amplify_db", "amplify_deg", "reset_db", "reset_deg"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Records:
    """Paths of the records, each failing clearly when it is not there."""

    def __init__(self, runs):
        self.runs = runs

    def path(self, *parts):
        path = os.path.join(self.runs, *parts)
        if not os.path.isfile(path):
            maker = MAKERS.get("/".join(parts), MAKERS.get(parts[0], "see runs/README.md"))
            raise MeasureError(f"{path}: missing, {maker}")
        return path

    def text(self, *parts):
        with open(self.path(*parts)) as handle:
            return handle.read()

    def csv(self, header, *parts, comment=True):
        return read_csv(self.path(*parts), header, comment)


MAKERS = {
    "signoff": "run `make signoff`",
    "model": "run `make model`",
    "curves": "run `make curves`",
    "mc": "run `make mc`",
    "corners": "run `make corners`",
    "layout": "run `make layout`",
    "layout/tile_coupling.txt": "run `make pex`",
    "layout/gr_array.txt": "run `make array-layout`",
    "array": "run `make array`",
    "array/standby.txt": "run `signoff sim signoff/column.toml standby --samples 0` into runs/array/standby.txt",
}


# specification rows

def spec_rows(root=ROOT):
    """Every row of the configurations, by name: its figure, limits, unit, words and stretch flag."""
    rows = {}
    for config in CONFIGS:
        files = [os.path.join(root, "signoff", f"{config}.limits.toml"), os.path.join(root, "signoff", f"{config}.toml")]
        for path in files:
            with open(path, "rb") as handle:
                for row in tomllib.load(handle).get("spec", []):
                    rows[row["name"]] = dict(row, config=config)
    return rows


def parse_limit(text):
    low = re.search(r"at least (" + NUMBER + ")", text)
    high = re.search(r"at most (" + NUMBER + ")", text)
    if not low and not high:
        raise MeasureError(f"limit '{text}' is not read")
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def read_spec_table(path):
    """Rows of a signoff spec table: Row, Limit, Worst, Unit, Where, Least, Greatest, Status."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no table rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    expected = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != expected:
        raise MeasureError(f"{path}: header is not {' | '.join(expected)}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(expected):
            raise MeasureError(f"{path}: a row of {len(cells)} cells: {line}")
        rows.append(dict(zip(expected, cells)))
    return rows


def name_rows(table, specs, path):
    """Give each table row its spec name, by its words and limits, which together are unique."""
    named = {}
    for row in table:
        limits = parse_limit(row["Limit"])
        found = [name for name, spec in specs.items()
                 if spec.get("about") == row["Row"] and (spec.get("min"), spec.get("max")) == limits]
        if len(found) != 1:
            raise MeasureError(f"{path}: row '{row['Row']}' ({row['Limit']}) matches {len(found)} rows of signoff/")
        named[found[0]] = row
    return named


def read_values(path):
    """values.csv of a run: (row, where) to (value, unit, netlist)."""
    with open(path, newline="") as handle:
        lines = [cells for cells in csv.reader(handle) if cells]
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != 5:
            raise MeasureError(f"{path}:{number}: {len(cells)} fields")
        try:
            value = float(cells[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: value is not a number") from None
        values[(cells[0], cells[1])] = (value, cells[3], cells[4])
    return values


def typical(values, name):
    """The row's value at the typical corner, at the row's own supply and temperature where it has them."""
    found = [value for (row, where), value in values.items()
             if row == name and re.match(r"tt(\b|$)", where) and not re.search(r"sample \d", where)]
    if len(found) > 1:
        raise MeasureError(f"{name}: {len(found)} values at tt")
    return found[0] if found else None


def figure_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None


def verdict(records, config):
    lines = records.text("signoff", f"{config}.verdict.txt").strip().splitlines()
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise MeasureError(f"{records.path('signoff', config + '.verdict.txt')}: no verdict line")
    return lines[-1]


def source_of(spec, netlist):
    if spec["figure"].startswith("model."):
        return "model"
    # signoff calls the netlists "configured" when every listed cell is taken as its
    # configuration gives it, and every cell of these configurations has its layout
    if netlist in ("layout", "configured"):
        return "drawn strip" if spec["config"] in STRIP_CONFIGS else "extracted"
    return netlist


def result_rows(records, specs):
    """One line per row: name, limit, typical, worst, where, status, source and the record it came from."""
    model_txt = records.path("model", "model.txt")
    model_typical = corner_figures(records.text("model", "model.txt"), "model", "tt", model_txt)
    lines = []
    for config in CONFIGS:
        table_path = records.path("signoff", f"{config}.table.md")
        named = name_rows(read_spec_table(table_path), specs, table_path)
        values = read_values(records.path("signoff", f"{config}.values.csv"))
        verdict(records, config)
        if config == "column":
            model_path = records.path("model", "model.md")
            for name, row in name_rows(read_spec_table(model_path), specs, model_path).items():
                if specs[name]["figure"].startswith("model."):
                    named[name] = dict(row, record="runs/model/model.md")
        for name, spec in specs.items():
            if spec["config"] != config:
                continue
            if name not in named:
                raise MeasureError(f"row {name} is in neither {table_path} nor runs/model/model.md")
            row = named[name]
            netlist = next((netlist for (row_name, _), (_, _, netlist) in values.items() if row_name == name), "")
            worst = figure_number(row["Worst"], f"{name} worst")
            typ = typical(values, name)
            if spec.get("samples") and not spec.get("statistic"):
                typ_text = f"{row['Least']} to {row['Greatest']} over {spec['samples']} samples"
            elif spec["figure"].startswith("model."):
                (value,) = need(model_typical, [spec["figure"].split(".", 1)[1]], model_txt)
                typ_text = f"{value:.4g}"
            elif typ is not None:
                typ_text = f"{typ[0]:.4g}"
            else:
                raise MeasureError(f"{name}: no value at tt in {records.path('signoff', config + '.values.csv')}")
            source = source_of(spec, netlist)
            status = row["Status"].replace(" (stretch)", "")
            if source == "model":
                status = status.replace(" on the schematic", "")
            lines.append({
                "name": name,
                "about": spec["about"],
                "limit": row["Limit"],
                "unit": spec.get("unit", row["Unit"]),
                "typical": typ_text,
                "worst": f"{worst:.4g}",
                "where": row["Where"],
                "status": status + (" (stretch, gates nothing)" if spec.get("stretch") else ""),
                "source": source,
                "record": row.get("record", f"runs/signoff/{config}.table.md"),
            })
    return lines


# figures printed per corner by signoff sim

def corner_figures(text, bench, corner, path):
    """name=value pairs of the line 'BENCH CORNER: ...' of a signoff sim output."""
    try:
        run = parse_record(text, path, bench).get((corner, False))
    except ComparisonError as error:
        raise MeasureError(str(error)) from None
    if run is None:
        raise MeasureError(f"{path}: no line for {bench} at {corner}")
    return run[1]


def need(pairs, names, path):
    missing = [name for name in names if name not in pairs]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return [pairs[name] for name in names]


LAYOUT_CELLS = ("gr_column", "gr_column_tile", "col_sink", "sc_net", "ota", "bias", "gr_cap_left", "gr_cap_right",
                "gr_array")


def layout_sizes(records):
    """{cell: (width, height, area)} and the column pitch from runs/layout/sizes.txt.

    The Magic scripts print either 'CELL: width W um, height H um, area A um2' or 'CELL: W x H um, A um2'.
    """
    path = records.path("layout", "sizes.txt")
    text = records.text("layout", "sizes.txt")
    long_form = re.compile(r"^(\w+): width (" + NUMBER + r") um, height (" + NUMBER + r") um, area (" + NUMBER + r") um2")
    short_form = re.compile(r"^(\w+): (" + NUMBER + r") x (" + NUMBER + r") um, (" + NUMBER + r") um2")
    sizes = {}
    for line in text.splitlines():
        match = long_form.match(line) or short_form.match(line)
        if not match:
            raise MeasureError(f"{path}: unparsed line: {line}")
        if match.group(1) in sizes:
            raise MeasureError(f"{path}: {match.group(1)} twice")
        sizes[match.group(1)] = tuple(float(match.group(k)) for k in (2, 3, 4))
    missing = [cell for cell in LAYOUT_CELLS if cell not in sizes]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    pitch = re.search(r"^gr_column: .*, column pitch (" + NUMBER + r") um", text, re.MULTILINE)
    if not pitch:
        raise MeasureError(f"{path}: no column pitch on the gr_column line")
    columns = re.search(r"^gr_array: .*, (\d+) columns", text, re.MULTILINE)
    if not columns or int(columns.group(1)) != ARRAY_COLUMNS:
        raise MeasureError(f"{path}: the gr_array line does not give {ARRAY_COLUMNS} columns")
    return sizes, float(pitch.group(1))


COUPLING_SOURCES = ("neighbours", "col", "out", "cser_b", "inn", "ota")
COUPLING_NAMES = [f"{victim}_from_{source}_ff" for victim in ("inn", "out") for source in COUPLING_SOURCES]
COUPLING_AIM_FF = 0.5


def tile_coupling(records):
    """The name = value lines of `python3 -m measure.coupling`, in fF."""
    path = records.path("layout", "tile_coupling.txt")
    figures = {}
    for line in records.text("layout", "tile_coupling.txt").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (" + NUMBER + ")", line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line: {line}")
        figures[match.group(1)] = float(match.group(2))
    return dict(zip(COUPLING_NAMES, need(figures, COUPLING_NAMES, path)))


def spec_corners(root=ROOT):
    """[(name, vdd, temp)] of the specification's corners."""
    try:
        return corners_of(os.path.join(root, "signoff", "column.limits.toml"))
    except ComparisonError as error:
        raise MeasureError(str(error)) from None


def corner_record(records, folder, bench, names, corners, failed=None):
    """{corner: {name: value}} of a signoff sim output, which must give every name at every corner.

    With failed given, a corner whose run gave no figures is left out and its message is
    put in failed by corner, but at least one corner must have run.
    """
    path = records.path(folder, f"{bench}.txt")

    # signoff sim ends a long line with "and N more" instead of its last figures, which are
    # then missing here like any other
    text = re.sub(r" and \d+ more$", "", records.text(folder, f"{bench}.txt"), flags=re.MULTILINE)
    if failed is not None:
        kept = []
        for line in text.splitlines():
            match = re.match(r"^" + bench + r" (\w+)[^:]*: (.*)$", line.strip())
            if match and match.group(1) in corners and not re.match(r"^\w+=", match.group(2)):
                failed[match.group(1)] = match.group(2).split("; see ")[0]
                continue
            kept.append(line)
        text = "\n".join(kept)
        corners = [corner for corner in corners if corner not in failed]
        if not corners:
            raise MeasureError(f"{path}: {bench} gave figures at no corner")
    table = {}
    for corner in corners:
        figures = corner_figures(text, bench, corner, path)
        table[corner] = dict(zip(names, need(figures, names, path)))
    return table


def streak_failure_text(failed):
    """The sentence that names the corners where the streaking testbench gave no figure."""
    if not failed:
        return ""
    parts = "; ".join(f"at {corner}, {message}" for corner, message in sorted(failed.items()))
    return (f" The testbench gave no figure {parts}. Its worst figures are therefore taken over the other "
            "corners, and that corner is not covered.")


def largest(table, name, magnitude=False):
    """(value, corner) of the corner where a figure is largest, or largest in magnitude."""
    key = (lambda corner: abs(table[corner][name])) if magnitude else (lambda corner: table[corner][name])
    corner = max(table, key=key)
    return table[corner][name], corner


SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def deck_params(path):
    """Every '.param' of a deck, numbers with an SI suffix and braced sums of earlier ones."""
    with open(path) as handle:
        text = handle.read()
    params = {}
    for line in re.findall(r"^\.param (.*)$", text, re.MULTILINE):
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            params[name] = param_value(value, params)
    return params


def param_value(text, params):
    """A '.param' value: a number with an SI suffix, or {NAME+NUMBER...} of known numbers; else None."""
    terms = re.findall(r"([-+]?)\s*(\w+\.?\w*)", text.strip("{}"))
    if not text.startswith("{"):
        match = re.fullmatch(r"(" + NUMBER + r")([munp]?)", text)
        return float(match.group(1)) * SI[match.group(2)] if match else None
    if re.sub(r"[\s\w.+-]", "", text.strip("{}")):
        return None
    total = 0.0
    for sign, term in terms:
        if term in params and params[term] is not None:
            value = params[term]
        else:
            value = param_value(term, params)
            if value is None:
                return None
        total += -value if sign == "-" else value
    return total


def deck_param(path, name):
    """Value of a '.param NAME=VALUE' of a deck, with an SI suffix or as a sum of earlier params."""
    value = deck_params(path).get(name)
    if value is None:
        raise MeasureError(f"{path}: no .param {name} that is read as a number")
    return value


# the array's pins, summarised from its LEF by `make layout`

ARRAY_PINS = [f"{bus}_{k}" for k in range(ARRAY_COLUMNS) for bus in ("col", "out")] + [
    "ibias", "en", "vclamp", "ph_rst", "ph_out", "ph_ls", "vdd", "vss"]


def lef_pins(path):
    """(width, height) and {pin: [(layer, x0, y0, x1, y1)]} of the one macro of a LEF."""
    size, pins, pin, layer = None, {}, None, None
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "SIZE" and len(words) >= 4:
                size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                pin = words[1]
                pins[pin] = []
            elif words[0] == "END" and pin is not None and words[1:] == [pin]:
                pin = None
            elif pin is not None and words[0] == "LAYER":
                layer = words[1]
            elif pin is not None and words[0] == "RECT":
                pins[pin].append((layer, *(float(word) for word in words[1:5])))
    if size is None or not pins:
        raise MeasureError(f"{path}: no SIZE or no PIN")
    return size, pins


def write_pins(lef, path):
    """The pin record: a size line, then one line a port rectangle."""
    (width, height), pins = lef_pins(lef)
    missing = [name for name in ARRAY_PINS if not pins.get(name)]
    if missing:
        raise MeasureError(f"{lef}: no port for {', '.join(missing[:5])}")
    lines = [f"gr_array: width {width:.3f} um, height {height:.3f} um"]
    for name, rects in pins.items():
        lines += [f"{name} {layer} " + " ".join(f"{value:.3f}" for value in rect) for layer, *rect in rects]

    # written whole, so that a failed run leaves no partial record
    with open(path + ".tmp", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(path + ".tmp", path)
    return path


def array_pins(records):
    """(width, height) and {pin: [(layer, x0, y0, x1, y1)]} of runs/layout/gr_array_pins.txt."""
    path = records.path("layout", "gr_array_pins.txt")
    lines = records.text("layout", "gr_array_pins.txt").splitlines()
    size = re.fullmatch(r"gr_array: width (" + NUMBER + r") um, height (" + NUMBER + r") um", lines[0].strip()) \
        if lines else None
    if not size:
        raise MeasureError(f"{path}: no size line first")
    pins = {}
    for line in lines[1:]:
        match = re.fullmatch(r"(\w+) (\w+)" + 4 * (" (" + NUMBER + ")"), line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line: {line}")
        pins.setdefault(match.group(1), []).append((match.group(2), *(float(match.group(k)) for k in range(3, 7))))
    missing = [name for name in ARRAY_PINS if name not in pins]
    if missing:
        raise MeasureError(f"{path}: no port for {', '.join(missing[:5])}")
    return (float(size.group(1)), float(size.group(2))), pins


ARRAY_CHECKS = ("lef", "drc", "lvs")


def array_checks(records):
    """The sentence on the array's own DRC, LVS and LEF run, with the rules that failed."""
    path = records.path("layout", "gr_array.txt")
    text = records.text("layout", "gr_array.txt")
    status = dict((check, verdict) for verdict, check in re.findall(r"^(PASS|FAIL)\s+(\w+)\s", text, re.MULTILINE))
    missing = [check for check in ARRAY_CHECKS if check not in status]
    if missing:
        raise MeasureError(f"{path}: no result for {', '.join(missing)}")
    passed = [check.upper() for check in ARRAY_CHECKS if status[check] == "PASS"]
    failed = [check.upper() for check in ARRAY_CHECKS if status[check] == "FAIL"]
    rules = sorted(set(re.findall(r"^\s*fail gr_array/([\w.]+):", text, re.MULTILINE)))
    if failed and not rules:
        raise MeasureError(f"{path}: {', '.join(failed)} failed with no rule or item named")
    words = []
    if passed:
        words.append(f"{' and '.join(passed)} pass" + ("es" if len(passed) == 1 else ""))
    if failed:
        words.append(f"{' and '.join(failed)} fail" + ("s" if len(failed) == 1 else "") + f" on {', '.join(rules)}")
    return f"In the recorded run {', and '.join(words)}."


EDGE_TOLERANCE = 0.01


def pin_edge(rect, width, height, strip_height):
    """Where a port rectangle meets the outline, with its span along that edge, in um."""
    _, x0, y0, x1, y1 = rect
    near = lambda a, b: abs(a - b) <= EDGE_TOLERANCE  # noqa: E731
    if near(y0, 0):
        return "bottom edge", f"x {x0:.2f} to {x1:.2f}"
    if near(x1, width):
        return "right edge", f"y {y0:.2f} to {y1:.2f}"
    if near(x0, 0):
        return "left edge", f"y {y0:.2f} to {y1:.2f}"
    if near(y1, height):
        return "top edge", f"x {x0:.2f} to {x1:.2f}"
    if near(y1, strip_height):
        return "top edge of the strips", f"x {x0:.2f} to {x1:.2f}"
    raise MeasureError(f"a pin at ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) meets no edge of the array")


def pin_map(size, pins, strip_height, pitch):
    """Rows of the pin map: each bus once, with its first port and the pitch, then the single pins."""
    width, height = size
    rows = []
    for bus in ("col", "out"):
        ports = [pins[f"{bus}_{k}"] for k in range(ARRAY_COLUMNS)]
        if any(len(port) != 1 for port in ports):
            raise MeasureError(f"{bus}_k: a pin of the bus with more than one port")
        first = ports[0][0]
        for k, (rect,) in enumerate(ports):
            moved = rect[1] - first[1] - k * pitch
            if abs(moved) > EDGE_TOLERANCE or rect[0] != first[0] or abs(rect[2] - first[2]) > EDGE_TOLERANCE:
                raise MeasureError(f"{bus}_{k} is not at {bus}_0 plus {k} column pitches")
        edge, _ = pin_edge(first, width, height, strip_height)
        rows.append([f"{bus}_0 to {bus}_{ARRAY_COLUMNS - 1}", first[0], edge,
                     f"x {first[1]:.2f} to {first[3]:.2f} for {bus}_0, then every {pitch:g}, "
                     f"y {first[2]:.2f} to {first[4]:.2f}"])
    for name in ARRAY_PINS[2 * ARRAY_COLUMNS:]:
        places = sorted({pin_edge(rect, width, height, strip_height) for rect in pins[name]})
        edges = [edge for edge, _ in places]
        spans = sorted({span for _, span in places})
        if len(places) == 2 and len(spans) == 1:
            edges = [f"{edges[0].split()[0]} and {edges[1]}s"]
        rows.append([name, ", ".join(sorted({rect[0] for rect in pins[name]})), " and ".join(edges), ", ".join(spans)])
    return rows


def layout_param(path, name):
    """Value of a 'set NAME VALUE' line of a Magic script."""
    with open(path) as handle:
        match = re.search(r"^set " + name + r" (" + NUMBER + r")\s*$", handle.read(), re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no 'set {name}'")
    return float(match.group(1))


PIN_DIRECTIONS = {"col": "input", "out": "output", "ibias": "input", "en": "input", "vclamp": "input",
                  "ph_rst": "input", "ph_out": "input", "ph_ls": "input", "vdd": "supply", "vss": "supply"}


# MIM units a strip draws, and the ADC's own capacitor, which is part of the array
MIM_UNITS = (("Cs", 24), ("CF", 4), ("Cser", 15), ("end dummies", 2), ("decoupling", 3), ("ADC capacitor", 10))
MIM_CHIP_MM2 = 0.175


def mim_area(root=ROOT):
    """(um2 of a unit, um2 of MIM a column, mm2 over the array) from the unit count and the network's unit and trim."""
    script = os.path.join(root, "layout", "sc_net.tcl")
    width, length, trim = (layout_param(script, name) for name in ("unit_w", "unit_l", "trim_l"))
    column = sum(count for _, count in MIM_UNITS) * width * length + width * trim
    return width * length, column, column * ARRAY_COLUMNS * 1e-6


def instances(path):
    """Instance names of an xschem schematic."""
    with open(path) as handle:
        return set(re.findall(r"\{name=(\w+)", handle.read()))


# plots

def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # a 64-colour palette keeps the plots at a third of their size with no visible change
    with Image.open(path) as image:
        quantized = image.convert("RGB").quantize(colors=64)
    quantized.save(path, optimize=True)
    if os.path.getsize(path) > PNG_LIMIT:
        raise MeasureError(f"{path}: {os.path.getsize(path)} bytes, over {PNG_LIMIT}")
    return path


def settle_error_pct(time, out, final_from):
    """Distance of out from its final value in % of the step, the final value averaged after final_from."""
    final = float(np.mean(out[time >= final_from]))
    step = final - out[0]
    if abs(step) < 1e-3:
        raise MeasureError("settling record has no step")
    return np.abs(out - final) / abs(step) * 100.0


def plot_sequence(sequence, events, path, title):
    time = sequence["time_us"]
    figure, (waves, phases) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1.3]})
    waves.plot(time, sequence["col_a_v"], color="tab:blue", lw=1, ls="--", label="col, lane a (dark)")
    waves.plot(time, sequence["out_a_v"], color="tab:blue", lw=1.4, label="out, lane a")
    waves.plot(time, sequence["col_b_v"], color="tab:red", lw=1, ls="--", label="col, lane b (bright)")
    waves.plot(time, sequence["out_b_v"], color="tab:red", lw=1.4, label="out, lane b")
    waves.set_ylabel("V")
    waves.set_title(title, fontsize=9, pad=22)
    waves.grid(alpha=0.3)

    # phases as three logic traces, held between the recorded instants
    stops = list(events["time_us"][1:]) + [time[-1]]
    for offset, name in enumerate(("ph_rst", "ph_out", "ph_ls")):
        level = events[name]
        x = np.repeat(np.concatenate(([events["time_us"][0]], stops)), 2)[1:-1]
        y = np.repeat(level, 2) * 0.7 + 2 * (2 - offset)
        phases.plot(x, y, color="black", lw=1)
    phases.set_yticks([4.35, 2.35, 0.35], ["ph_rst", "ph_out", "ph_ls"], fontsize=7)
    phases.set_xlabel("time (us)")
    phases.set_ylim(-0.5, 5.2)

    # step boundaries, with the ADC sampling out where a conversion starts
    top = waves.get_ylim()[1]
    for k, (moment, label) in enumerate(zip(events["time_us"], events["label"])):
        if label == "start-up":
            continue
        for axis in (waves, phases):
            axis.axvline(moment, color="gray", lw=0.6, ls=":")
        if label.endswith("conversion"):
            sampled = "ADC sample" if label.startswith("HCG") else None
            waves.plot([moment], [top], "v", color="green", ms=6, clip_on=False, label=sampled)
        if k + 1 < len(events["label"]):
            middle = (moment + events["time_us"][k + 1]) / 2
            waves.text(middle, 1.02 + 0.06 * (k % 2), label, fontsize=6.5, ha="center", va="bottom",
                       transform=waves.get_xaxis_transform())
    waves.legend(fontsize=7, ncol=2, loc="center right", bbox_to_anchor=(1.0, 0.53))
    figure.tight_layout()
    return save(figure, path)


def plot_transfer(model, levels, path, run_names):
    figure, axes = plt.subplots(2, 2, figsize=(7.4, 5.2))
    for column, mode in enumerate(("hcg", "lcg")):
        curve = model[mode]
        transfer, inl = axes[0, column], axes[1, column]
        transfer.plot(curve["col_step_v"], curve["out_v"], color="gray", lw=1.5, label="model, tt")
        inl.plot(curve["col_step_v"], curve["inl_pct"], color="gray", lw=1.5, label="model, tt")
        for (label, table), marker in zip(levels[mode], ("o", "s")):
            transfer.plot(table["col_step_v"], table["out_v"], marker, ms=4, mfc="none", label=label)
            inside = table["in_span"] > 0.5
            inl.plot(table["col_step_v"][inside], table["inl_pct"][inside], marker + "-", ms=4, mfc="none",
                     lw=0.6, label=label)
        transfer.set_title(f"{mode.upper()} transfer", fontsize=9)
        transfer.set_ylabel("out (V)")
        inl.set_title(f"{mode.upper()} INL", fontsize=9)
        inl.set_ylabel("% of the output span")
        inl.set_xlabel("column step (V)")
        for axis in (transfer, inl):
            axis.grid(alpha=0.3)
            axis.legend(fontsize=6.5, framealpha=0.6)
    figure.suptitle(run_names, fontsize=8)
    figure.tight_layout()
    return save(figure, path)


def plot_settling(settle, settle_us, path, title):
    time = settle["time_us"]
    figure, (waves, error) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    waves.plot(time, settle["out_v"], color="tab:red", label="out")
    waves.plot(time, settle["col_v"], color="tab:blue", ls="--", label="col")
    waves.set_ylabel("V")
    waves.legend(fontsize=7)
    waves.set_title(title, fontsize=9)
    waves.grid(alpha=0.3)
    after = time >= 0
    error.semilogy(time[after], np.maximum(settle_error_pct(time[after], settle["out_v"][after], time[-1] - 0.5),
                                           1e-3), color="tab:red")
    error.axhline(0.1, color="black", lw=0.8, ls="--")
    error.axvline(settle_us, color="green", lw=0.8, ls=":")
    error.text(settle_us, 20, f" {settle_us:.2f} us to 0.1%", fontsize=7, color="green")
    error.set_ylabel("error (% of step)")
    error.set_xlabel("time after the column step (us)")
    error.grid(alpha=0.3, which="both")
    figure.tight_layout()
    return save(figure, path)


NOISE_PARTS = [
    ("reset_sample_uv", "reset sample"),
    ("amplify_uv", "amplify"),
    ("flicker_uv", "1/f"),
    ("column_uv", "column sink"),
    ("adc_ktc_uv", "ADC kT/C"),
    ("hcg_noise_uv", "total"),
]


# row noise is part of the total and has no model figure
PLOTTED_NOISE = NOISE_PARTS + [("row_noise_uv", "row, in total")]


def plot_noise(bench, model, path, title):
    figure, axis = plt.subplots(figsize=(7, 3.4))
    positions = np.arange(len(PLOTTED_NOISE))
    for shift, (label, parts, color) in zip((-0.2, 0.2), (("transistors, .noise estimate", bench, "tab:blue"),
                                                           ("model", model, "tab:orange"))):
        heights = [parts.get(name, np.nan) for name, _ in PLOTTED_NOISE]
        axis.bar(positions + shift, heights, 0.38, label=label, color=color)
        for x, height in zip(positions + shift, heights):
            if np.isfinite(height):
                axis.text(x, height, f"{height:.0f}", ha="center", va="bottom", fontsize=7)
    axis.set_xticks(positions, [label for _, label in PLOTTED_NOISE], fontsize=8)
    axis.set_ylabel("uVrms at col")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    return save(figure, path)


def plot_loop(loop, margins, path, title):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    for key, label, color in (("amplify", "HCG amplify", "tab:blue"), ("reset", "unity-gain reset, lightest load",
                                                                       "tab:red")):
        name = f"{label}, phase margin {margins[key]:.1f} deg"
        magnitude.semilogx(loop["frequency_hz"], loop[f"{key}_db"], color=color, label=name)
        phase.semilogx(loop["frequency_hz"], loop[f"{key}_deg"], color=color)
    magnitude.axhline(0, color="black", lw=0.8)
    phase.axhline(-180, color="black", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(title, fontsize=9)
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    return save(figure, path)


def plot_offset(samples, sigma, path, title):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.hist(samples, bins=30, color="tab:blue", alpha=0.8)
    axis.set_xlabel("hcg_offset_mv, out less vclamp at the HCG sample (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{title}, sigma {sigma:.2f} mV", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, path)


def plot_power_rate(rates, power, active, standby, path, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(rates, power, color="tab:blue", lw=1.5, label="average over a frame")
    axis.axhline(active, color="tab:red", lw=0.8, ls="--", label=f"active, {active:.1f} uW")
    axis.axhline(standby, color="gray", lw=0.8, ls=":", label=f"standby, {standby * 1e3:.2g} nW")
    axis.set_xlabel("frame rate (frames/s)")
    axis.set_ylabel("power a column (uW)")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    return save(figure, path)


# the document

STEPS = {
    "HCG reset": "OTA in unity gain, out at vclamp, Cser plate pulled to vss, column at the reset level V_RH",
    "HCG signal": "ph_rst has opened and stored the reset level on Cs, out = vclamp + 6 (V_RH - V_SH)",
    "HCG conversion": "the ADC samples out at the start, then every phase and the pixel are held",
    "LCG clamp": "OTA in reset, out clamped to vclamp through ph_out, column at the LCG signal level V_SL",
    "LCG reset": "ph_out has opened and stored the signal level on Cser, out = vclamp + 0.6 (V_RL - V_SL)",
    "LCG conversion": "the ADC samples out at the start, then every phase and the pixel are held",
}

def events_table(records):
    path = records.path("curves", "sequence_events_tt.csv")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != EVENT_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(EVENT_HEADER)}")
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(EVENT_HEADER):
            raise MeasureError(f"{path}: unparsed line: {line}")
        try:
            numbers = [float(cell) for cell in cells[:4]]
        except ValueError:
            raise MeasureError(f"{path}: unparsed line: {line}") from None
        rows.append(numbers + [cells[4]])
    if len(rows) < 2:
        raise MeasureError(f"{path}: no events")
    table = {name: np.array([row[k] for row in rows]) for k, name in enumerate(EVENT_HEADER[:4])}
    table["label"] = [row[4] for row in rows]
    return table


def level_label(path):
    name = os.path.basename(path)[:-4]
    match = re.fullmatch(r"(hcg|lcg)_levels_(\w+?)(?:_temp_(" + NUMBER + r")_vdd_(" + NUMBER + r"))?", name)
    if not match:
        raise MeasureError(f"{path}: name not read")
    corner = match.group(2)
    if match.group(3):
        return f"transistors, {corner} at {match.group(4)} V and {match.group(3)} C"
    return f"transistors, {corner}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# devices that carry the full supply across a terminal pair, by cell, with the terminals and the condition; the
# generator checks only that each is an instance of its cell's schematic
FULL_SUPPLY = {
    "sc_net": (
        ("MPI1, MNI1, MPI2, MNI2, MPI3, MNI3", "gate to source, drain to source",
         "the inverters of ph_rst, ph_out and ph_ls swing rail to rail"),
        ("MNP2", "gate to source", "plate reset, gate at vdd with ph_rst and source on vss"),
        ("MNP1", "gate to source, gate to drain",
         "gate at vdd through ph_ls_b in the HCG read while the plate reset holds its channel at vss"),
        ("MPL", "gate to the cser_b side",
         "off in the HCG read with its gate at vdd while the plate reset holds cser_b at vss"),
        ("MNR", "gate to drain, gate to channel",
         "gate to drain in an HCG overload, when the OTA's output sits at vdd while ph_rst is low; gate to channel "
         "in standby, closed by ph_rst at vdd while the OTA's output sits near vss"),
        ("MNO", "gate to channel", "in standby, closed by ph_out at vdd while the OTA's output sits near vss"),
        ("MPO", "gate to channel",
         "in an HCG overload, closed with ph_out_b at vss while the OTA's output sits at vdd"),
    ),
    "ota": (
        ("M6", "gate to drain, drain to source",
         "in standby, with vcp at vdd while the OTA's output leaks down to near vss"),
    ),
    "bias": (
        ("MIN1, MIP1, MIN2, MIP2", "gate to source, drain to source",
         "the inverters of en swing rail to rail, active and in standby"),
        ("MREFOFF, MBTOFF, MCNOFF, MCSOFF, MBDOFF, MPMOFF, MCPOFF, MGUARD", "gate to source",
         "in standby, while they hold their lines at a rail"),
        ("MHOLD1", "drain to source, gate to drain",
         "in standby, with mid pulled to vdd by MGUARD and vbd to vss by MBDOFF"),
        ("MHOLD2", "gate to drain, drain to source", "in standby, with mid pulled to vdd by MGUARD"),
        ("MNM", "drain to source, gate to drain",
         "in standby, with vpm pulled to vdd by MPMOFF and ref to vss by MREFOFF"),
        ("MNP", "drain to source, gate to drain", "in standby, with vcp at vdd and vbt at vss"),
        ("MCNF", "gate to drain", "in standby, with vcn at vss and the drain on vdd"),
        ("MCUT", "gate to drain, drain to source",
         "in standby, with its gate at vss while the reference source pushes ibias up to vdd and ref sits at vss"),
    ),
}
RATING_V = 3.3

NOISE_NAMES = ["hcg_noise_uv", "reset_sample_uv", "amplify_uv", "adc_ktc_uv", "pixel_noise_uv"]
ROW_NOISE_NAMES = ["row_noise_uv", "row_vbs_uv", "row_rest_uv", "row_vclamp_uv", "clamp_noise_uv", "clamp_transfer"]
POWER_NAMES = ["power_uw", "column_uw", "bias_share_uw", "vdd_drop_mv", "vss_rise_mv"]
BIAS_NAMES = ["vbt_v", "vcn_rise_v", "vcp_drop_v", "vbs_v", "vcs_v", "itree_ua", "sink_ua", "tail_ua"]
LINES = ("vbt", "vcn", "vcp", "vbs", "vcs", "vclamp")
STREAK_NAMES = ["streak_hcg_uv", "streak_lcg_uv", "bright_hcg_read_v", "bright_lcg_read_v"] + [
    f"{kind}_{line}_{unit}" for line in LINES for kind, unit in (("settle", "us"), ("peak", "mv"))]
WAKE_NAMES = ["wake_us", "wake_read_drift_mv", "steady_read_drift_mv", "wake_read_error_mv", "early_read_drift_mv",
              "wake_col_us", "early_col_drift_mv", "early_drift_over_col"]
STANDBY_NAMES = ["standby_ua", "standby_ibias_na", "standby_block_na", "standby_columns_na", "standby_row_selected_ua",
                 "held_droop_mv", "wake_us", "stated_wake_us", "wake_read_drift_mv", "wake_gain_error_pct",
                 "standby_node_min_v", "standby_node_max_v"]
# per-corner table of the standby section: figure, heading, format
STANDBY_COLUMNS = (
    ("standby_na", "array current (nA)", "{:.3g}"),
    ("standby_ibias_pa", "into ibias (pA)", "{:.2g}"),
    ("held_droop_mv", "vbs droop (mV)", "{:.3g}"),
    ("wake_us", "wake (us)", "{:.3g}"),
    ("wake_read_drift_mv", "first read drift (mV)", "{:.3f}"),
    ("wake_gain_error_pct", "first read gain error (%)", "{:.2g}"),
    ("rail_excess_v", "beyond a rail (V)", "{:.3f}"),
)
POWER_ROWS = 160
FRAME_RATES = (0.5, 60.0)
TABLE_RATES = (1, 10, 30, 60)

# vclamp reaches the input at about 1.1 to 1.3 per volt in the double-sampling band, against the 0.22 of its
# wideband noise; the reset sample's 1.14 on the extracted strip sets the requirement
CLAMP_BAND_GAIN = 1.14
# out's capacitance that moves the gain ratio by 0.1 %, from a trim sweep of the network
OUT_FF_PER_PERMILLE = 1.4
OUT_RATIO_BUDGET_PCT = 0.5


def aim_text(value, aim):
    if abs(value) <= aim:
        return f"within its aim of {aim:.1f} uV"
    return f"{abs(value) / aim - 1:.0%} over its aim of {aim:.1f} uV"


def reliability(root):
    """The table of the devices at the full supply, each checked against the instances of its schematic."""
    rows = []
    for cell, devices in FULL_SUPPLY.items():
        names = instances(os.path.join(root, "xschem", f"{cell}.sch"))
        for devices_named, pair, why in devices:
            for name in devices_named.split(", "):
                if name not in names:
                    raise MeasureError(f"xschem/{cell}.sch: no instance {name}")
            rows.append([cell, devices_named, pair, why])
    return markdown_table(["cell", "instances", "terminals at the full supply", "when"], rows)


# the reference current of the datasheet's figures, and the low one of the settling record
IREF_UA = 1.0
IREF_LOW_UA = 0.8


def settle_iref(records):
    """{reference current in uA: (corner, settle_us)} of runs/corners/settle_iref.txt, the slowest corner at each.

    The record is `signoff sim ... settle --at iref=...`, whose lines read 'settle CORNER iref=Iu: ..., settle_us=T';
    a run that gave no settle_us fails.
    """
    path = records.path("corners", "settle_iref.txt")
    line_form = re.compile(r"^settle (\w+) iref=(" + NUMBER + r")u: (.*)$")
    figure = re.compile(r"(?:^|, )settle_us=(" + NUMBER + r")(?:,|$)")
    table = {}
    for line in records.text("corners", "settle_iref.txt").splitlines():
        match = line_form.match(line.strip())
        if not match:
            continue
        value = figure.search(match.group(3))
        if not value:
            raise MeasureError(f"{path}: no settle_us in: {line.strip()}")
        current, settle_us = round(float(match.group(2)), 6), float(value.group(1))
        if current not in table or settle_us > table[current][1]:
            table[current] = (match.group(1), settle_us)
    missing = [f"{current:g} uA" for current in (IREF_LOW_UA, IREF_UA) if current not in table]
    if missing:
        raise MeasureError(f"{path}: no settling at {', '.join(missing)}")
    return table


def ibias_level(iref, limit_us):
    """The level cell of ibias in the bias pin table: the current of the figures and hcg_settle at the low one."""
    corner, settle_us = iref[IREF_LOW_UA]
    verdict = "missed" if settle_us > limit_us else "met"
    return (f"{IREF_UA:.1f} uA into the pin, at which every figure here holds; at {IREF_LOW_UA:g} uA hcg_settle is "
            f"{verdict}, {settle_us:.3f} us at {corner} against {limit_us:g} us (runs/corners/settle_iref.txt, "
            f"drawn strip alone, bias block before standby)")


def standby_record(records, corners, stated_us):
    """{corner: figures} of runs/array/standby.txt, with each corner's excess over its rails."""
    table = corner_record(records, "array", "standby", STANDBY_NAMES, [corner for corner, _, _ in corners])
    path = records.path("array", "standby.txt")
    for corner, vdd, _ in corners:
        figures = table[corner]
        parts = (figures["standby_block_na"] + figures["standby_ibias_na"] + figures["standby_columns_na"]) * 1e-3
        if abs(parts - figures["standby_ua"]) > 0.01 * abs(figures["standby_ua"]) + 1e-9:
            raise MeasureError(f"{path}: at {corner} the block, ibias and the columns add to {parts:.4g} uA, "
                               f"not standby_ua {figures['standby_ua']:.4g}")
        if abs(figures["stated_wake_us"] - stated_us) > 1e-3 * stated_us:
            raise MeasureError(f"{path}: at {corner} the stated wake time is {figures['stated_wake_us']:g} us, "
                               f"benches/standby.sp states {stated_us:g} us")
        figures["standby_na"] = figures["standby_ua"] * 1e3
        figures["standby_ibias_pa"] = figures["standby_ibias_na"] * 1e3
        figures["rail_excess_v"] = max(-figures["standby_node_min_v"], figures["standby_node_max_v"] - vdd)
    return table


def write_datasheet(runs, out, root=ROOT):
    records = Records(runs)
    specs = spec_rows(root)
    for picture in ("strip.png", "tile.png", "array_end.png"):
        if not os.path.isfile(os.path.join(root, "doc", picture)):
            raise MeasureError(f"doc/{picture}: missing, run `make layout`")
    results = result_rows(records, specs)
    sizes, pitch = layout_sizes(records)
    coupling = tile_coupling(records)
    corners = spec_corners(root)
    corner_names = [corner for corner, _, _ in corners]
    os.makedirs(out, exist_ok=True)

    # corner records
    noise = corner_record(records, "corners", "noise", NOISE_NAMES, corner_names)
    row_noise = corner_record(records, "corners", "row_noise", ROW_NOISE_NAMES, corner_names)
    power = corner_record(records, "corners", "column", POWER_NAMES, corner_names)
    bias = corner_record(records, "corners", "bias_dc", BIAS_NAMES, corner_names)
    iref = settle_iref(records)
    streak_failed = {}
    streak = corner_record(records, "array", "streak", STREAK_NAMES, corner_names, streak_failed)
    wake = corner_record(records, "array", "wake", WAKE_NAMES, corner_names)
    standby_deck = os.path.join(root, "benches", "standby.sp")
    standby_stated_us = deck_param(standby_deck, "t_wake") * 1e6
    standby = standby_record(records, corners, standby_stated_us)
    array_size, pins = array_pins(records)

    # curves and their figures
    sequence = records.csv(SEQUENCE_HEADER, "curves", "sequence_tt.csv")
    events = events_table(records)
    settle = records.csv(SETTLE_HEADER, "curves", "settle_ss_hot.csv")
    loop = records.csv(LOOP_HEADER, "curves", "loop_gain_tt.csv")
    levels_paths = {"hcg": ["hcg_levels_tt.csv"],
                    "lcg": ["lcg_levels_tt_temp_0_vdd_3.0.csv", "lcg_levels_ss_cold_temp_0_vdd_3.0.csv"]}
    levels = {mode: [(level_label(name), records.csv(LEVEL_HEADER, "curves", name)) for name in names]
              for mode, names in levels_paths.items()}
    model = {mode: records.csv(MODEL_HEADER, "model", f"model_{mode}.csv", comment=False) for mode in ("hcg", "lcg")}
    samples = records.csv(["sample", "hcg_offset_mv"], "mc", "offset_samples.csv")["hcg_offset_mv"]
    offset_path = records.path("mc", "offset.md")
    (offset_row,) = read_spec_table(offset_path)
    sigma = figure_number(offset_row["Worst"], f"{offset_path} worst")
    count = re.search(r"sigma of (\d+) samples", offset_row["Where"])
    if not count or int(count.group(1)) != samples.size:
        raise MeasureError(f"runs/mc/offset_samples.csv: {samples.size} samples, {offset_path} is not over as many")
    bench_noise = dict(noise["tt"], **row_noise["tt"])
    records.path("model", "comparison.md")
    model_path = records.path("model", "model.txt")
    model_figures = corner_figures(records.text("model", "model.txt"), "model", "tt", model_path)
    need(model_figures, [name for name, _ in NOISE_PARTS] + ["dr_db", "lcg_full_scale_ke", "hcg_floor_e"], model_path)
    column_values = read_values(records.path("signoff", "column.values.csv"))
    margins = {}
    for key, row in (("amplify", "pm_amplify"), ("reset", "pm_reset")):
        found = typical(column_values, row)
        if found is None:
            raise MeasureError(f"runs/signoff/column.values.csv: no {row} at tt")
        margins[key] = found[0]
    settle_us = column_values.get(("hcg_settle", "ss_hot"))
    if settle_us is None:
        raise MeasureError("runs/signoff/column.values.csv: no hcg_settle at ss_hot")
    ratio = typical(column_values, "gain_ratio")
    if ratio is None:
        raise MeasureError("runs/signoff/column.values.csv: no gain_ratio at tt")

    # average power of a column that sleeps between frames, at tt
    tt_vdd = next(vdd for corner, vdd, _ in corners if corner == "tt")
    column_deck = os.path.join(root, "benches", "column.sp")
    row_us = (deck_param(column_deck, "t_le") - deck_param(column_deck, "t0")) * 1e6
    active_uw = power["tt"]["power_uw"]
    standby_uw = standby["tt"]["standby_ua"] * tt_vdd / ARRAY_COLUMNS
    rates = np.geomspace(*FRAME_RATES, 200)
    average = [average_power(rate, active_uw, standby_uw, POWER_ROWS, row_us * 1e-6, standby_stated_us * 1e-6)
               for rate in rates]
    rate_table = markdown_table(
        ["frame rate (frames/s)", "awake (%)", "a column (uW)", f"{ARRAY_COLUMNS} columns (uW)"],
        [[f"{rate:g}", f"{(POWER_ROWS * row_us + standby_stated_us) * 1e-6 * rate * 100:.2g}",
          f"{value:.3g}", f"{value * ARRAY_COLUMNS:.4g}"]
         for rate in TABLE_RATES
         for value in [average_power(rate, active_uw, standby_uw, POWER_ROWS, row_us * 1e-6,
                                     standby_stated_us * 1e-6)]])


    # timing, relative to the start of the HCG reset step
    labels = events["label"]
    if labels[0] != "start-up" or labels[-1] != "end" or labels[1] != "HCG reset":
        raise MeasureError("runs/curves/sequence_events_tt.csv: steps are not start-up, HCG reset, ..., end")
    start = events["time_us"][1]
    timing = []
    for k in range(1, len(labels) - 1):
        if labels[k] not in STEPS:
            raise MeasureError(f"runs/curves/sequence_events_tt.csv: unknown step {labels[k]}")
        when = f"{events['time_us'][k] - start:.1f} to {events['time_us'][k + 1] - start:.1f}"
        timing.append([labels[k], when] + [int(events[name][k]) for name in ("ph_rst", "ph_out", "ph_ls")]
                      + [STEPS[labels[k]]])

    result_table = markdown_table(
        ["Row", "Limit", "Typical", "Worst", "Unit", "Where", "Status", "Source", "Record"],
        [[f"{line['about']} ({line['name']})", line["limit"], line["typical"], line["worst"], line["unit"],
          line["where"], line["status"], line["source"], line["record"]] for line in results])
    verdicts = markdown_table(["configuration", "verdict of the whole `signoff run`, runs/signoff/"],
                              [[f"signoff/{config}.toml", verdict(records, config)] for config in CONFIGS])
    noise_table = markdown_table(
        ["part", "transistors, tt (uVrms)", "model, tt (uVrms)"],
        [[label, f"{bench_noise[name]:.1f}" if name in bench_noise else "inside the two parts above",
          f"{model_figures[name]:.1f}"] for name, label in NOISE_PARTS])

    # pins, from the bias block's levels at tt
    tt_bias = bias["tt"]
    line_levels = {"vbt": f"{tt_bias['vbt_v']:.2f} V", "vcn": f"vclamp + {tt_bias['vcn_rise_v']:.2f} V",
                   "vcp": f"vdd - {tt_bias['vcp_drop_v']:.2f} V", "vbs": f"{tt_bias['vbs_v']:.2f} V",
                   "vcs": f"{tt_bias['vcs_v']:.2f} V"}

    # layout
    strip_w, strip_h, strip_area = sizes["gr_column"]
    size_table = markdown_table(
        ["cell", "width (um)", "height (um)", "area (um2)"],
        [[cell] + [f"{value:.7g}" for value in sizes[cell]] for cell in LAYOUT_CELLS])
    coupling_table = markdown_table(
        ["into", "all three neighbours' signals", "col", "out", "Cser plate (cser_b)", "inn", "ota"],
        [[victim] + [f"{coupling[f'{victim}_from_{source}_ff']:.3g}" for source in COUPLING_SOURCES]
         for victim in ("inn", "out")])
    inn_coupling = coupling["inn_from_neighbours_ff"]
    unit_area, mim_column, mim_array = mim_area(root)
    itree = [bias[corner]["itree_ua"] for corner in corner_names]

    # power and rails
    tt_power = power["tt"]
    share_sum = tt_power["column_uw"] + tt_power["bias_share_uw"]
    if abs(share_sum - tt_power["power_uw"]) > 0.01 * tt_power["power_uw"]:
        raise MeasureError(f"runs/corners/column.txt: column_uw and bias_share_uw add to {share_sum:.4g}, "
                           f"not power_uw {tt_power['power_uw']:.4g}")
    vdd_drop, vdd_drop_at = largest(power, "vdd_drop_mv")
    vss_rise, vss_rise_at = largest(power, "vss_rise_mv")

    # row noise and streaking against a tenth of the read noise
    aim = bench_noise["hcg_noise_uv"] / 10
    row_worst, row_at = largest(row_noise, "row_noise_uv")
    streak_hcg, streak_hcg_at = largest(streak, "streak_hcg_uv", magnitude=True)
    streak_lcg, streak_lcg_at = largest(streak, "streak_lcg_uv", magnitude=True)
    line_table = markdown_table(
        ["line", "largest step (mV)", "at", "settles within 1% (us)", "at"],
        [[line, f"{largest(streak, f'peak_{line}_mv', magnitude=True)[0]:.3g}",
          largest(streak, f"peak_{line}_mv", magnitude=True)[1],
          f"{largest(streak, f'settle_{line}_us')[0]:.3g}", largest(streak, f"settle_{line}_us")[1]]
         for line in LINES])

    # wake
    stated_us = deck_param(os.path.join(root, "benches", "wake.sp"), "t_wake") * 1e6
    wake_worst, wake_at = largest(wake, "wake_us")
    if wake_worst >= stated_us:
        raise MeasureError(f"runs/array/wake.txt: wake_us {wake_worst:.4g} at {wake_at} is not within the "
                           f"wake testbench's stated wake time of {stated_us:g} us")
    wake_error, wake_error_at = largest(wake, "wake_read_error_mv", magnitude=True)
    early, early_at = largest(wake, "early_read_drift_mv", magnitude=True)
    early_col, early_col_at = largest(wake, "early_col_drift_mv", magnitude=True)
    wake_col, wake_col_at = largest(wake, "wake_col_us")
    over_col = [wake[corner]["early_drift_over_col"] for corner in corner_names]

    # bright columns of the streaking testbench, against their full scale
    bright = {mode: [streak[corner][f"bright_{mode}_read_v"] for corner in streak] for mode in ("hcg", "lcg")}
    for mode, full in (("hcg", HCG_FULL_SCALE), ("lcg", LCG_FULL_SCALE)):
        if any(abs(read / full - 1) > FULL_SCALE_TOLERANCE for read in bright[mode]):
            raise MeasureError(f"runs/array/streak.txt: a bright {mode.upper()} read is not within "
                               f"{FULL_SCALE_TOLERANCE:.0%} of its full scale of {full} V")

    # standby, worst over the corners
    standby_long = deck_param(standby_deck, "t_long")
    standby_ua, standby_ua_at = largest(standby, "standby_ua")
    standby_wake, standby_wake_at = largest(standby, "wake_us")
    droop, droop_at = largest(standby, "held_droop_mv", magnitude=True)
    standby_table = markdown_table(
        ["corner"] + [heading for _, heading, _ in STANDBY_COLUMNS],
        [[corner] + [form.format(standby[corner][name]) for name, _, form in STANDBY_COLUMNS]
         for corner in corner_names])

    # the array's outline and pins
    array_w, array_h, array_area = sizes["gr_array"]
    if abs(array_w - array_size[0]) > 0.01 or abs(array_h - array_size[1]) > 0.01:
        raise MeasureError(f"runs/layout/gr_array_pins.txt: the array is {array_size[0]:g} by {array_size[1]:g} um, "
                           f"runs/layout/sizes.txt gives {array_w:g} by {array_h:g} um")
    try:
        pin_rows = pin_map(array_size, pins, strip_h, pitch)
    except MeasureError as error:
        raise MeasureError(f"{records.path('layout', 'gr_array_pins.txt')}: {error}") from None
    pin_table = markdown_table(["gr_array pin", "direction", "layer", "edge", "place (um)"],
                               [[row[0], PIN_DIRECTIONS[row[0].split("_")[0] if row[0][:3] in ("col", "out")
                                                        else row[0]]] + row[1:] for row in pin_rows])
    by_name = {line["name"]: line for line in results}
    edges = {name: by_name[name] for name in ("edge_left", "edge_right", "strip_alone_ratio", "strip_ratio")}

    # integration: room for vclamp in the row noise, and out's load
    others = bench_noise["row_noise_uv"] ** 2 - bench_noise["row_vclamp_uv"] ** 2
    room = np.sqrt(max(aim ** 2 - others, 0.0))
    fifty_ff = ratio[0] * (1 + 50 / OUT_FF_PER_PERMILLE / 1000)
    budget_ff = OUT_RATIO_BUDGET_PCT * 10 * OUT_FF_PER_PERMILLE

    caveat_table = reliability(root)

    # plots last, once every record has been read
    plots = {
        "sequence": plot_sequence(sequence, events, os.path.join(out, "sequence.png"),
                                  "readout sequence at tt, drawn strip, runs/curves/sequence_tt.csv"),
        "transfer": plot_transfer(model, levels, os.path.join(out, "transfer.png"),
                                  "model: runs/model/model_*.csv; transistors on the drawn strip: "
                                  "runs/curves/*_levels_*.csv"),
        "settling": plot_settling(settle, settle_us[0], os.path.join(out, "settling.png"),
                                  "HCG full-scale step at ss_hot, drawn strip, runs/curves/settle_ss_hot.csv"),
        "noise": plot_noise(bench_noise, model_figures, os.path.join(out, "noise.png"),
                            "HCG noise at tt referred to col: runs/corners/noise.txt and row_noise.txt "
                            "(drawn strip) and runs/model/model.txt"),
        "loop": plot_loop(loop, margins, os.path.join(out, "loop_gain.png"),
                          "OTA loop gain from the closed loop at tt, drawn strip, runs/curves/loop_gain_tt.csv"),
        "offset": plot_offset(samples, sigma, os.path.join(out, "offset.png"),
                              f"HCG offset, {samples.size} mismatch samples at tt, drawn strip\n"
                              "runs/mc/offset_samples.csv"),
        "power_rate": plot_power_rate(rates, average, active_uw, standby_uw, os.path.join(out, "power_rate.png"),
                                      f"{POWER_ROWS} rows of {row_us:g} us and a wake of {standby_stated_us:g} us "
                                      "a frame, tt, drawn strip\n"
                                      "power_uw of runs/corners/column.txt, standby_ua of runs/array/standby.txt"),
    }

    text = TEMPLATE.format(
        results=result_table, verdicts=verdicts, noise_table=noise_table, sizes=size_table,
        timing=markdown_table(["step", "time (us)", "ph_rst", "ph_out", "ph_ls", "what happens"], timing),
        sink=f"{tt_bias['sink_ua']:.2f}", tail=f"{tt_bias['tail_ua']:.2f}", tt_vdd=f"{tt_vdd:g}", **line_levels,
        pitch=f"{pitch:g}", strip_height=f"{strip_h:g}", strip_area=f"{strip_area:g}",
        tile_width=f"{sizes['gr_column_tile'][0]:g}",
        bias_width=f"{sizes['bias'][0]:g}", bias_height=f"{sizes['bias'][1]:g}",
        bias_area_mm2=f"{sizes['bias'][2] * 1e-6:.3f}", bias_area_share=f"{sizes['bias'][2] / ARRAY_COLUMNS:.0f}",
        columns=ARRAY_COLUMNS, columns_less=ARRAY_COLUMNS - 1, itree=f"{bias['tt']['itree_ua']:.1f}", itree_low=f"{min(itree):.1f}",
        itree_high=f"{max(itree):.1f}", itree_share=f"{bias['tt']['itree_ua'] / ARRAY_COLUMNS:.3f}",
        coupling_table=coupling_table, inn_coupling=f"{inn_coupling:.3g}", coupling_aim=f"{COUPLING_AIM_FF:g}",
        coupling_verdict="within" if inn_coupling <= COUPLING_AIM_FF else "over",
        mim_count=sum(count for _, count in MIM_UNITS), unit_area=f"{unit_area:.2f}",
        mim_parts=", ".join(f"{name} {count}" for name, count in MIM_UNITS),
        mim_column=f"{mim_column:.0f}", mim_array=f"{mim_array:.2f}", mim_chip=f"{MIM_CHIP_MM2:g}",
        mim_times=f"{mim_array / MIM_CHIP_MM2:.1f}",
        power=f"{tt_power['power_uw']:.1f}", column_uw=f"{tt_power['column_uw']:.1f}",
        share_uw=f"{tt_power['bias_share_uw']:.2f}", vdd_drop=f"{tt_power['vdd_drop_mv']:.2f}",
        vss_rise=f"{tt_power['vss_rise_mv']:.2f}", vdd_drop_worst=f"{vdd_drop:.2f}", vdd_drop_at=vdd_drop_at,
        vss_rise_worst=f"{vss_rise:.2f}", vss_rise_at=vss_rise_at,
        hcg_noise=f"{bench_noise['hcg_noise_uv']:.1f}", aim=f"{aim:.1f}",
        row=f"{bench_noise['row_noise_uv']:.1f}", row_aim=aim_text(bench_noise["row_noise_uv"], aim),
        row_worst=f"{row_worst:.1f}", row_at=row_at, row_vbs=f"{bench_noise['row_vbs_uv']:.1f}",
        row_rest=f"{bench_noise['row_rest_uv']:.1f}", row_vclamp=f"{bench_noise['row_vclamp_uv']:.1f}",
        clamp_noise=f"{bench_noise['clamp_noise_uv']:.1f}", clamp_transfer=f"{bench_noise['clamp_transfer']:.2f}",
        streak_hcg=f"{streak['tt']['streak_hcg_uv']:.1f}", streak_lcg=f"{streak['tt']['streak_lcg_uv']:.1f}",
        streak_hcg_worst=f"{streak_hcg:.1f}", streak_hcg_at=streak_hcg_at, streak_hcg_aim=aim_text(streak_hcg, aim),
        streak_lcg_worst=f"{streak_lcg:.1f}", streak_lcg_at=streak_lcg_at, streak_lcg_aim=aim_text(streak_lcg, aim),
        streak_failed=streak_failure_text(streak_failed), line_table=line_table, stated=f"{stated_us:g}", wake_worst=f"{wake_worst:.0f}", wake_at=wake_at,
        wake_error=f"{wake_error:.3f}", wake_error_at=wake_error_at, wake_error_col=f"{abs(wake_error) / 6 * 1e3:.0f}",
        early=f"{early:.0f}", early_at=early_at, early_col=f"{early_col:.0f}", early_col_at=early_col_at,
        over_col_low=f"{min(over_col):.2f}", over_col_high=f"{max(over_col):.2f}",
        wake_col=f"{wake_col:.0f}", wake_col_at=wake_col_at,
        bright_hcg=f"{streak['tt']['bright_hcg_read_v']:.3f}", bright_lcg=f"{streak['tt']['bright_lcg_read_v']:.3f}",
        bright_hcg_low=f"{min(bright['hcg']):.3f}", bright_hcg_high=f"{max(bright['hcg']):.3f}",
        bright_lcg_low=f"{min(bright['lcg']):.3f}", bright_lcg_high=f"{max(bright['lcg']):.3f}",
        hcg_full=f"{HCG_FULL_SCALE:g}", lcg_full=f"{LCG_FULL_SCALE:g}", full_tolerance=f"{FULL_SCALE_TOLERANCE:.0%}",
        streak_corners=len(streak),
        standby_table=standby_table, standby_long=f"{standby_long:g}", standby_stated=f"{standby_stated_us:g}",
        standby_na=f"{standby['tt']['standby_na']:.3g}", standby_na_worst=f"{standby_ua * 1e3:.3g}",
        standby_ua_at=standby_ua_at, standby_ibias=f"{standby['tt']['standby_ibias_pa']:.2g}",
        standby_selected=f"{standby['tt']['standby_row_selected_ua']:.3g}",
        standby_wake=f"{standby['tt']['wake_us']:.1f}", standby_wake_worst=f"{standby_wake:.1f}",
        standby_wake_at=standby_wake_at,
        standby_wake_verdict="within" if standby_wake < standby_stated_us else "not within",
        droop=f"{standby['tt']['held_droop_mv']:.2f}", droop_worst=f"{droop:.3g}", droop_at=droop_at,
        standby_nw=f"{standby_uw * 1e3:.3g}", active_uw=f"{active_uw:.1f}", row_us=f"{row_us:g}", rows=POWER_ROWS,
        rate_low=f"{FRAME_RATES[0]:g}", rate_high=f"{FRAME_RATES[1]:g}", rate_table=rate_table,
        array_width=f"{array_w:g}", array_height=f"{array_h:g}", array_area=f"{array_area * 1e-6:.3f}",
        array_gap=f"{layout_param(os.path.join(root, 'layout', 'gr_array.tcl'), 'gap'):g}",
        cap_width=f"{sizes['gr_cap_left'][0]:g}", pin_table=pin_table, array_checks=array_checks(records),
        edge_left=edges["edge_left"]["typical"], edge_left_worst=edges["edge_left"]["worst"],
        edge_left_at=edges["edge_left"]["where"], edge_right=edges["edge_right"]["typical"],
        edge_right_worst=edges["edge_right"]["worst"], edge_right_at=edges["edge_right"]["where"],
        alone_ratio=edges["strip_alone_ratio"]["typical"], strip_ratio=edges["strip_ratio"]["typical"],
        room=f"{room:.1f}", clamp_gain=f"{CLAMP_BAND_GAIN:g}", clamp_limit=f"{room / CLAMP_BAND_GAIN:.1f}",
        ratio=f"{ratio[0]:.4g}", out_ff=f"{OUT_FF_PER_PERMILLE:g}", fifty_ff=f"{fifty_ff:.2f}",
        out_budget=f"{OUT_RATIO_BUDGET_PCT:g}", budget_ff=f"{budget_ff:.0f}",
        caveat_table=caveat_table, ibias_level=ibias_level(iref, specs["hcg_settle"]["max"]), rating=f"{RATING_V:g}",
        top_vdd=f"{max(vdd for _, vdd, _ in corners):g}", mnl=f"{max(vdd for _, vdd, _ in corners) - 0.35:.2f}",
        pixel=f"{bench_noise['pixel_noise_uv']:.1f}",
        dr=f"{model_figures['dr_db']:.1f}", full_scale=f"{model_figures['lcg_full_scale_ke']:.4g}",
        floor=f"{model_figures['hcg_floor_e']:.3g}", sigma=f"{sigma:.2f}", samples=samples.size,
        **{name: os.path.basename(path) for name, path in plots.items()})
    path = os.path.join(out, "datasheet.md")
    with open(path, "w") as handle:
        handle.write(text)
    return path, list(plots.values())


TEMPLATE = """\
<!-- Generated by `make datasheet` (doc/datasheet.py) from the records in runs/. Edit the generator, not this file. -->

# growrange-column datasheet

growrange-column is one column of a double-sampling readout for a lateral-overflow (LOFIC) image sensor, on IHP SG13G2 with sg13_hv MOS devices and cap_cmim capacitors. One OTA and one capacitor network read both conversion gains of the pixel. At high conversion gain (HCG) the column is a switched-capacitor amplifier of gain 6.0 into the ADC's 0.5 pF sampling capacitor. At low conversion gain (LCG) the OTA only clamps that capacitor to vclamp, and a series capacitor Cser and the ADC's capacitor divide the column signal by 0.6 onto it. The two gains are 10 apart and both reads leave `out` above vclamp, so the ADC sees one polarity.

The column is drawn as one strip, gr_column, {pitch} um wide, that abuts into an array of {columns} columns. One bias block at the array's end drives the bias lines of every column, and it puts the whole array in standby between frames when en is low. Every figure below names the record it comes from and whether it was computed by the Python model or on the drawn strip, which is gr_column extracted flat with its wiring and every cell drawn and extracted. Each testbench lane holds the bias block, the column under test at the far end of the bias lines and in the middle of the rails, the load and current of the other {columns_less} columns, and the rails' resistance. Each binding figure is the worst over the four corners of the specification (tt 3.3 V 27 C, ss_hot 3.0 V 70 C, ss_cold 3.0 V 0 C, ff_cold 3.6 V 0 C) unless its row names fewer.

```
                                            ph_rst
                                 +------------/ -------------+
                                 |         CF 4 units        |
                                 |      +------||-----+      |
   col --+----------||-----------+------| inn         |      |
         |      Cs 24 units             |  -   ota    +------+--- ota ---/ ---+--- out ---> ADC
     col_sink                           |  +  (vclamp)                ph_out  |
         |                                                                    |
   col --+---/ ---+----------------------||-----------------------------------+
          ph_ls   |            Cser 15 units and a trim           ADC capacitor,
                  +-- plate reset to vss (ph_rst and not ph_ls)       10 units
```

## Pins

The strip's ports are rails that cross it at fixed heights, apart from col at its top edge and out at its bottom edge. Neighbouring strips join every rail by abutment.

| gr_column pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | one analog supply |
| col | input, top edge | 0.35 V to vdd - 1.3 V | pixel column line, loaded by the column's own sink of {sink} uA at tt |
| out | output, bottom edge | vclamp to vclamp + 0.84 V | the ADC's sampling capacitor, which must be 10 units of the array's cap_cmim |
| vclamp | input | 1.30 V | OTA reference and clamp level, from the chip's reference buffer |
| vbt, vcn, vcp, vbs, vcs | input | from the bias block | bias lines shared by the array |
| ph_rst, ph_out, ph_ls | input | vss or vdd | switch phases, high closes the switch |

| bias pin | direction | level at tt ({tt_vdd} V) | use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | the same supply as the columns |
| ibias | input | {ibias_level} | reference current of the mirror tree |
| en | input | vdd active, vss standby | puts the block and with it every column in standby (see Standby) |
| vclamp | input | 1.30 V | the columns' vclamp, which the OTA replica follows so that vcn tracks it |
| vbt | output | {vbt} | OTA tail, {tail} uA a column at tt |
| vcn | output | {vcn} | OTA NMOS cascode |
| vcp | output | {vcp} | OTA PMOS load and cascode |
| vbs | output | {vbs} | sink gate, through the block's filter |
| vcs | output | {vcs} | sink cascode |

The line levels and the sink and tail currents are those of the bias_dc testbench at tt (runs/corners/bias_dc.txt), with one sink and one tail on the lines.

The array gr_array is the cell that is placed on the chip. Its bias lines and the strips' rails are joined inside it, so only the pins below are left. Places are in um from the array's lower left corner, and the array is {array_width} by {array_height} um. The strips' tops are lower than the array's top edge, which the turned bias block sets, so col is reached at the top edge of the strips. The table is generated from runs/layout/gr_array_pins.txt, which `make layout` writes from the array's LEF.

{pin_table}

A testbench that instances gr_array in ngspice must not define parameters named after its ports (supply rather than vdd, for example), because ngspice 45 leaves a port after about the hundredth unconnected, without a warning, when a parameter of its name is defined, so that `.param vdd=3.3` leaves the whole array without a supply.

## Operating range

| condition | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | 0 to 70 C |
| column input | 0.35 V to vdd - 1.3 V, as in the pin table |
| HCG input span | 0.14 V of column step for 0.84 V at `out` |
| LCG input span | 1.3 V of column step |
| first line after supply-up | {stated} us or later |
| standby | en at vss for up to {standby_long} s, first line {standby_stated} us or later after en rises |

The thick-oxide devices are rated for {rating} V between any two terminals, and the top of the supply range is {top_vdd} V. The devices below see the full supply across a pair of their terminals, so they are overstressed by up to 0.3 V at {top_vdd} V. Their lifetime there has not been simulated or checked, and a sensor that runs at the top of the range must take that as a reliability risk.

{caveat_table}

A switch with its gate at vdd and its body at vss also has the full supply from gate to body, but while its channel is on, its oxide carries the gate-to-channel voltage. MNL closes with its gate at vdd while col can be as low as 0.35 V, which is {mnl} V at {top_vdd} V and just within the rating.

## Readout sequence

A read is an HCG reset and signal pair followed by an LCG signal and reset pair, with a 10 us conversion window after each ADC sample in which every phase and the pixel are held. The times below are those of the column testbench (`signoff sim signoff/column.toml column --corner tt`, recorded in runs/curves/sequence_events_tt.csv), counted from the start of the HCG reset. A phase at 1 closes its switch.

{timing}

The ADC samples `out` at the two sample instants. The reset level is stored on Cs when ph_rst opens, and the LCG signal level is stored on Cser when ph_out opens. Both instants open a switch whose two sides sit at vclamp, so their charge injection is a fixed offset that cancels in the gains.

![readout sequence]({sequence})

The picture shows the whole sequence on the drawn strip at tt for two signal levels, lane a near dark and lane b near full scale.

## Results

{verdicts}

{results}

"Drawn strip" rows come from the column's and the strip's configurations, which simulate gr_column extracted with every cell drawn. "Extracted" rows come from a block's own configuration with that block extracted. "Typical" is the value at tt (for the LCG rows, tt at 3.0 V and 0 C). "Worst" and "Where" are signoff's worst over the row's corners. A row read in every mismatch sample gives its spread as typical. The noise figures are estimates from `.noise` plus sampled kT/C, because ngspice has no periodic noise analysis. The kit's MIM model has no voltage coefficient, so the INL figures hold only the nonlinearity of the switches, the OTA and the sink. The model's own figures beside the transistors' are in runs/model/comparison.md.

## Transfer and linearity

![HCG and LCG transfer and INL]({transfer})

The grey curves are the model's transfer and INL over the full span at tt. The markers are the levels of the hcg_linearity and lcg_linearity testbenches on the drawn strip. Their INL is each level's distance from the best straight line through the levels of the required span (0.145 V at HCG, 1.32 V at LCG), in percent of that span's output, so the largest marker is the bench's inl_pct. The HCG levels past the span show where `out` reaches its top rail, and the LCG levels past the span show where the column reaches its bottom.

## Settling

![HCG settling]({settling})

A full-scale HCG step through the pixel follower at ss_hot, its slowest corner, on the drawn strip. The lower plot is the distance of `out` from its final value, and the marked time is the hcg_settle figure of the sign-off run.

## Noise

![noise breakdown]({noise})

{noise_table}

The transistor figures are the noise testbench's estimate at tt on the drawn strip (runs/corners/noise.txt), and the row noise bar is the row_noise testbench's (runs/corners/row_noise.txt). Its reset-sample and amplify parts each include the devices' 1/f noise, the column sink and the bias block, which the model (runs/model/model.txt) lists apart. The pixel follower's own noise is not part of the readout figure. At tt it is {pixel} uVrms at col, double sampled.

From the model at tt, the dynamic range is {dr} dB with pixel conversion gains of 160 and 10 uV/e-, from an HCG noise floor of {floor} e- to an LCG full scale of {full_scale} ke-.

## Row noise and streaking

The bias block and its lines are shared by every column of the array, so their noise and any disturbance on them appear on a whole row at once. We aim to keep both within a tenth of the HCG read noise, {aim} uV at tt.

| figure at tt, referred to col | uV | record |
|---|---|---|
| HCG read noise (hcg_noise_uv) | {hcg_noise} | runs/corners/noise.txt |
| row noise (row_noise_uv) | {row} | runs/corners/row_noise.txt |
| its part from vbs (row_vbs_uv) | {row_vbs} | runs/corners/row_noise.txt |
| its part from every line but vbs (row_rest_uv) | {row_rest} | runs/corners/row_noise.txt |
| its part from vclamp (row_vclamp_uv) | {row_vclamp} | runs/corners/row_noise.txt |
| dark column's HCG read with the other columns at full scale (streak_hcg_uv) | {streak_hcg} | runs/array/streak.txt |
| the same at LCG (streak_lcg_uv) | {streak_lcg} | runs/array/streak.txt |

Row noise is the part of hcg_noise that goes away when the bias lines and vclamp are held quiet at the column. The row_noise testbench measures it on the same lanes as the noise testbench. At tt it is {row} uVrms, {row_aim}, and its worst is {row_worst} uVrms at {row_at}. Most of it is vclamp, whose own noise at the column is {clamp_noise} uVrms double sampled from 10 Hz to 1 GHz (clamp_noise_uv), of which the column passes {clamp_transfer} to the input (clamp_transfer). The testbench drives vclamp from 1 kohm, so this part belongs to the reference as much as to the column (see the integration requirements).

Streaking is the shift of a dark column's read when the other {columns_less} columns of the row read full scale. The bright columns share the lane's vclamp line with the dark one, and they read {bright_hcg} V above vclamp at HCG and {bright_lcg} V at LCG at tt ({bright_hcg_low} to {bright_hcg_high} V and {bright_lcg_low} to {bright_lcg_high} V over the corners, bright_hcg_read_v and bright_lcg_read_v). The testbench refuses a run whose bright read is more than {full_tolerance} off full scale ({hcg_full} V and {lcg_full} V). The worst streak is {streak_hcg_worst} uV at {streak_hcg_at} at HCG, {streak_hcg_aim}, and {streak_lcg_worst} uV at {streak_lcg_at} at LCG, {streak_lcg_aim}. The bias lines and vclamp move and settle at the far column as follows, worst of the HCG and LCG steps over the corners (runs/array/streak.txt).{streak_failed}

{line_table}

## Power-up

The vbs filter has a time constant of about 20 us, so the first line must not be read before {stated} us after supply-up, the wake testbench's stated wake time. The wake testbench ramps the supply and the reference current over 1 us. Every bias line, the sink current and the OTA current are within 1% of their level by {wake_worst} us at worst ({wake_at}, wake_us in runs/array/wake.txt). A dark HCG read at the stated wake time differs from the same read in steady state by at most {wake_error} mV at `out` ({wake_error_at}), which is about {wake_error_col} uV at col. A read 20 us after supply-up drifts by up to {early} mV ({early_at}). In that read col itself moves by up to {early_col} mV ({early_col_at}, early_col_drift_mv), and out's drift is {over_col_low} to {over_col_high} times col's over the corners (early_drift_over_col), close to the HCG gain of -6. The early read's drift is therefore the column line following the sink current through the pixel follower while vbs fills its filter. col is within 1 mV of its final level {wake_col} us after supply-up at worst ({wake_col_at}, wake_col_us).

Standby avoids this cold wake. The filter capacitor of vbs stays charged through standby, so after en rises the first line can be read after {standby_stated} us instead of {stated} us (see Standby).

## Standby

Between frames the array is put in standby by taking en to vss. The bias block then opens its reference input from the mirror tree, pulls vbt, vcn and vcs to vss and vcp to vdd, so that every OTA and sink of the {columns} columns is off. The vbs filter capacitor is disconnected and holds its charge, and when en rises a bypass briefly shorts the filter resistor while the lines come back. The standby testbench (benches/standby.sp, `signoff sim signoff/column.toml standby --samples 0`, runs/array/standby.txt) checks that the lines really reach those levels in standby and refuses the run otherwise.

Through standby the timing controller must hold ph_rst and ph_out high and ph_ls low. The rows must be deselected as well. With the row select left on, the columns' switches leak and the array draws {standby_selected} uA at tt (standby_row_selected_ua) instead of {standby_na} nA.

The chip's reference source may stay on in standby. The ibias pin is then open, so the source pushes into it and only {standby_ibias} pA of leakage flows at tt (standby_ibias_na). The standby testbench keeps vclamp driven at 1.30 V through standby, so the figures below hold with the chip's vclamp reference left on. A vclamp that is switched off in standby was not simulated. The wake time counts from the later of en rising and vclamp being valid at its level.

The longest stated standby is {standby_long} s. Over that time the held vbs node leaks, and the testbench takes its leakage from a DC run with gmin off, draws the charge lost over {standby_long} s from the node within the simulated standby, and then wakes the array. The droop is {droop} mV at tt and {droop_worst} mV at worst ({droop_at}). The array's standby current is {standby_na} nA at tt and {standby_na_worst} nA at worst ({standby_ua_at}), for the bias block, its reference input and {columns} columns with the rows deselected. Every line, the sink and the tail are within 1% of steady state {standby_wake} us after en rises at tt and {standby_wake_worst} us at worst ({standby_wake_at}), {standby_wake_verdict} the stated wake time of {standby_stated} us at which the first read starts.

{standby_table}

"First read drift" is the first dark HCG read's drift across its conversion window less that of the same read in steady state, and "first read gain error" its HCG gain against steady state. "Beyond a rail" is how far any node of the two simulated columns goes below vss or above vdd in standby, with the row selected and deselected.

## Stability

![loop gain]({loop})

The OTA's loop gain at tt on the drawn strip, taken from the closed loop as v(inn) / (v(inp) - v(inn)) with the AC drive on the strip's vclamp, in the HCG amplify configuration and in unity-gain reset at the lightest load of the sequence (the LCG read after ph_out opens). This leaves out the input pair's reverse transmission and its common-mode gain, so it reads slightly optimistic, by under 2 degrees of phase margin where both methods were compared. The phase margins in the legend are the sign-off run's figures at tt.

## Offset

![offset histogram]({offset})

The HCG output offset after double sampling, without trim, over {samples} fixed-seed mismatch samples at tt on the drawn strip (`make mc`, runs/mc/). Its sigma is {sigma} mV.

## Power

At tt a column takes {power} uW (power_uw in runs/corners/column.txt), averaged over the readout sequence. Of that, {column_uw} uW is the column's own supply current, which is the OTA and the sink (column_uw), and {share_uw} uW is its share of the bias block, which is 1/{columns} of the block's supply current with its reference mirror (bias_share_uw). The phase drivers' CV^2 f is left out.

### Average power with standby

![average power against frame rate]({power_rate})

A column that sleeps between frames takes on average P = P_standby + P_active (N T_row + T_wake) f at frame rate f. At tt, P_active is {active_uw} uW (power_uw), P_standby is {standby_nw} nW (standby_ua at tt times vdd over {columns} columns), N is {rows} rows, T_row is {row_us} us (the column testbench's sequence from t0 to t_le) and T_wake is the stated {standby_stated} us, because the first read waits for it. The plot covers {rate_low} to {rate_high} frames a second.

{rate_table}

The rails carry the array's current from both ends. At the column under test the drop is {vdd_drop} mV on vdd and the rise {vss_rise} mV on vss at tt, and at worst {vdd_drop_worst} mV ({vdd_drop_at}) and {vss_rise_worst} mV ({vss_rise_at}) (vdd_drop_mv and vss_rise_mv in runs/corners/column.txt).

## Layout

![strip](strip.png)

![tile of three strips](tile.png)

A column is the strip gr_column, {pitch} um wide (the column pitch) and {strip_height} um tall, which makes {strip_area} um2. It stacks col_sink, sc_net and ota from the top. The tile gr_column_tile is three abutted strips, {tile_width} um wide, for DRC, LVS and the neighbour coupling. The bias block is a cell of its own, {bias_width} by {bias_height} um ({bias_area_mm2} mm2, {bias_area_share} um2 a column over {columns} columns), placed once at the array's end. Its supply current is {itree} uA at tt and {itree_low} to {itree_high} uA over the four corners (itree_ua in runs/corners/bias_dc.txt), which is {itree_share} uA a column. Sizes are from runs/layout/sizes.txt, and area and pitch gate no row.

{sizes}

The coupling into the middle strip of the tile from its two neighbours' nets is below, in fF (runs/layout/tile_coupling.txt, from the extracted tile). We aim for at most {coupling_aim} fF into inn from the neighbours' col, out and Cser plates together, and the tile gives {inn_coupling} fF, {coupling_verdict} that aim.

{coupling_table}

Each strip carries a vss shield of TopMetal1 along its right edge only, so two abutted strips share one shield. The leftmost strip of an array has no neighbour on its left, so the left end cap draws a vss TopMetal1 line along that strip's left edge over the capacitor stack.

![left end of the array](array_end.png)

The array gr_array is the bias block turned on its side at the left end, a gap of {array_gap} um, the left end cap, {columns} strips and the right end cap. It is {array_width} by {array_height} um ({array_area} mm2, runs/layout/sizes.txt). Each end cap is {cap_width} um wide, holds no device and ends the rails. The right cap copies the band of a strip's left edge, so the last strip sees the same metal on its right as any other. The picture shows the array's left end with the bias block, the left cap and the first strips. DRC, LVS and LEF of the whole array are run by `make array-layout` (runs/layout/gr_array.txt) and are not part of the sign-off configurations. {array_checks}

The end caps leave the edge strips close to the others. Against the tile's middle strip, the LCG gain of the strip beside the left cap differs by {edge_left} % at tt and {edge_left_worst} % at worst ({edge_left_at}), and that of the strip beside the right cap by {edge_right} % and {edge_right_worst} % ({edge_right_at}) (edge_left and edge_right). Without the neighbours that the array gives it, the strip alone reads a gain ratio of {alone_ratio} at tt against {strip_ratio} between the caps (strip_alone_ratio and strip_ratio).

A column holds {mim_count} MIM units of {unit_area} um2 ({mim_parts}) and the trim of Cser, which is {mim_column} um2 with the ADC's capacitor. Over {columns} columns that is {mim_array} mm2, {mim_times} times the kit's recommended total of {mim_chip} mm2 a chip (rule MIM.gR).

## Integration requirements

**vclamp.** The reference that drives vclamp must keep its noise at the column within about {clamp_limit} uVrms in the double-sampling band. With the other lines' part of the row noise at tt, {room} uV is left for vclamp if the row noise is to stay within a tenth of the read noise, and vclamp reaches the input at about 1.1 to 1.3 per volt in that band. We take {clamp_gain}, the reset sample's figure at 10 kHz with the cells extracted, from the note "Noise testbench on the strip, and the row noise of the shared bias". The testbenches drive vclamp through 1 kohm and 225 ohm of array line, with the other columns' gates on it. The streaking figures above hold at that source impedance, so a reference with a higher impedance must be checked again.

**en.** en must be driven from vss to vdd by the chip's logic. It is loaded by the bias block alone, and the array's standby and wake are given above.

**ADC capacitor.** The ADC's sampling capacitor is part of the LCG divider. It must be 10 units of the array's own cap_cmim, so that the cap corners cancel in the gain ratio.

**Load on out.** Any capacitance on `out` beyond the 10 ADC units adds to the divider and lowers the LCG gain. About {out_ff} fF moves the gain ratio by 0.1 % (the note "Cser trim of the strip-pitch network"), so 50 fF would move it from {ratio} (tt, runs/signoff/column.values.csv) to about {fifty_ff}. The ratio budget for untracked parasitics is {out_budget} %, about {budget_ff} fF, so the ADC's input wiring must stay within a few fF.
"""


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--runs", default=os.path.join(ROOT, "runs"), help="folder of the records")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--typ", nargs=2, metavar=("RUN", "PNG"), help="draw one column run into a picture")
    parser.add_argument("--pins", nargs=2, metavar=("LEF", "RECORD"), help="write the array's pin record from its LEF")
    args = parser.parse_args(argv)
    try:
        if args.pins:
            print(f"pins: {write_pins(*args.pins)}")
            return 0
        if args.typ:
            folder, png = args.typ
            rows, events = sequence_curve(folder)
            sequence = dict(zip(SEQUENCE_HEADER, np.array(list(rows)).T))
            events = {"time_us": np.array([event[0] for event in events]),
                      "ph_rst": np.array([event[1] for event in events]),
                      "ph_out": np.array([event[2] for event in events]),
                      "ph_ls": np.array([event[3] for event in events]),
                      "label": [event[4] for event in events]}
            corner = os.path.basename(os.path.normpath(folder))
            title = f"make typ: column bench at {corner}, one run without mismatch, drawn strip extracted"
            print(f"typical run: {plot_sequence(sequence, events, png, title)}")
            return 0
        path, plots = write_datasheet(args.runs, args.out)
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {path}")
    for plot in plots:
        print(f"plot: {plot} ({os.path.getsize(plot) // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
