"""python3 -m measure.curves [--target T] KIND [NAME]: record a decimated curve of a finished run in runs/."""

import argparse
import csv
import glob
import os
import re
import shutil
import sys

import numpy as np

from . import benches, figures
from .data import MeasureError, column, need, read_meta, read_table

CONFIG = "signoff/column.toml"
BUILD = "build/signoff"
RUNS = "runs"

SETTLE_ROWS = 300
SEQUENCE_ROWS = 400
LOOP_ROWS = 141


def run_folder(bench, corner, build=BUILD):
    """Folder of one bench at one corner, as signoff sim leaves it.

    A row with its own supply or temperature runs in CORNER_temp_T_vdd_V, so that
    folder stands in when it is the only one of the corner.
    """
    base = os.path.join(build, f"column.sim.{bench}", "spec", bench)
    folder = os.path.join(base, corner)
    if os.path.isdir(folder):
        return folder
    found = glob.glob(os.path.join(glob.escape(base), glob.escape(corner) + "_temp_*"))
    if len(found) == 1:
        return found[0]
    if len(found) > 1:
        raise MeasureError(f"{base}: {len(found)} runs of {corner}, not one")
    raise MeasureError(f"{folder}: missing, run `signoff sim {CONFIG} {bench} --corner {corner}` first")


def resample(scale, columns, start, stop, rows, log=False):
    """Columns interpolated onto `rows` points evenly spread from start to stop, in log scale where asked.

    Interpolating onto an even grid, in place of keeping every n-th point, keeps the
    simulator's dense steps around an edge from crowding out the rest of the run.
    """
    if rows < 2:
        raise MeasureError("a curve needs two or more rows")
    if not scale[0] <= start < stop <= scale[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the run ({scale[0]:g} to {scale[-1]:g})")
    if log:
        if start <= 0:
            raise MeasureError("a log scale must start above zero")
        grid = np.logspace(np.log10(start), np.log10(stop), rows)
        grid[0], grid[-1] = start, stop
        return grid, [np.interp(np.log(grid), np.log(scale), values) for values in columns]
    grid = np.linspace(start, stop, rows)
    return grid, [np.interp(grid, scale, values) for values in columns]


def write_csv(path, comment, header, rows):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.7g}" for value in row])


def read_csv(path, header, comment=True):
    """A recorded curve: its comment line where asked, then exactly the expected header, then numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip()]
    comments = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    if comment and not (comments and lines[0].startswith("#")):
        raise MeasureError(f"{path}: no comment line naming what wrote it")
    rows = list(csv.reader(body))
    if not rows or rows[0] != list(header):
        raise MeasureError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no data rows")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(row)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numbers") from None
        table.append(values)
    array = np.array(table)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: array[:, index] for index, name in enumerate(header)}


# settling

def settle_curve(folder):
    meta = read_meta(os.path.join(folder, "settle.meta"))
    t_step, t_final_stop = need(meta, "t_step", "t_final_stop")
    time, waves = read_table(os.path.join(folder, "settle.dat"))
    grid, (col, out) = resample(time, [column(waves, "v(col_0)"), column(waves, "v(out_0)")],
                                t_step - 0.2e-6, t_final_stop, SETTLE_ROWS)
    return ["time_us", "col_v", "out_v"], zip((grid - t_step) * 1e6, col, out)


# loop gain of both configurations

def loop_curve(folder):
    frequency, loops = benches.read_loops(folder)
    curves = []
    for lane in ("amp", "rst"):
        curves += [20 * np.log10(np.abs(loops[lane])), np.degrees(np.unwrap(np.angle(loops[lane])))]
    grid, curves = resample(frequency, curves, frequency[0], frequency[-1], LOOP_ROWS, log=True)
    return ["frequency_hz", "amplify_db", "amplify_deg", "reset_db", "reset_deg"], zip(grid, *curves)


# linearity levels

def level_table(inputs, outputs, span_lanes):
    """Each level's deviation from the best line through the levels of the span, in % of that span's output.

    Inside the span the largest deviation is the bench's inl_pct, and past it the same
    line shows where the output leaves it.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    slope, intercept = np.polyfit(x[:span_lanes], y[:span_lanes], 1)
    span = abs(slope) * np.ptp(x[:span_lanes])
    if span < 1e-6:
        raise MeasureError("output does not move over the span")
    deviation = (y - (slope * x + intercept)) / span * 100.0
    return [(lane, x[lane], y[lane], int(lane < span_lanes), deviation[lane]) for lane in range(x.size)]


def linearity_curve(folder, bench):
    read = benches._hcg_read if bench == "hcg_linearity" else benches._lcg_read
    inputs, outputs, span_lanes, _, _ = benches._linearity(folder, bench, read)
    return ["lane", "col_step_v", "out_v", "in_span", "inl_pct"], level_table(inputs, outputs, span_lanes)


# readout sequence

def sequence_events(meta):
    """The steps of the column bench's sequence: start, phase levels and name, as its deck drives them."""
    t0, t_rst, t_hs, t_he, t_lc, t_ls, t_le = need(meta, "t0", "t_rst", "t_hs", "t_he", "t_lc", "t_ls", "t_le")
    if not 0 < t0 < t_rst < t_hs < t_he < t_lc < t_ls < t_le:
        raise MeasureError("the instants of the sequence are out of order")
    return [
        (0.0, 1, 1, 0, "start-up"),
        (t0, 1, 1, 0, "HCG reset"),
        (t_rst, 0, 1, 0, "HCG signal"),
        (t_hs, 0, 1, 0, "HCG conversion"),
        (t_he, 1, 1, 1, "LCG clamp"),
        (t_lc, 1, 0, 1, "LCG reset"),
        (t_ls, 1, 0, 1, "LCG conversion"),
        (t_le, 1, 0, 1, "end"),
    ]


SEQUENCE_HEADER = ["time_us", "col_a_v", "out_a_v", "col_b_v", "out_b_v"]
EVENT_HEADER = ["time_us", "ph_rst", "ph_out", "ph_ls", "event"]


def sequence_curve(folder):
    meta = read_meta(os.path.join(folder, "column.meta"))
    events = sequence_events(meta)
    time, waves = read_table(os.path.join(folder, "column.dat"))
    names = ["v(col_a)", "v(out_a)", "v(col_b)", "v(out_b)"]
    grid, curves = resample(time, [column(waves, name) for name in names], time[0], time[-1], SEQUENCE_ROWS)
    rows = zip(grid * 1e6, *curves)
    return rows, [(t * 1e6, rst, out, ls, name) for t, rst, out, ls, name in events]


# offset samples of the mismatch run

_OFFSET_LINE = re.compile(r"^hcg_offset_mv\s*=\s*(\S+)\s*$")


def sample_offset(folder):
    """hcg_offset_mv as the run's post script printed it."""
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: missing")
    with open(log) as handle:
        found = [_OFFSET_LINE.match(line) for line in handle]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of hcg_offset_mv, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: hcg_offset_mv is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{log}: hcg_offset_mv is not finite")
    return value


def offset_samples(build=BUILD, expected=None):
    base = os.path.join(build, "column.sim.offset", "spec", "offset")
    folders = glob.glob(os.path.join(base, "tt_sample_*"))
    if not folders:
        raise MeasureError(f"{base}: no mismatch samples, run `make mc` first")
    numbered = []
    for folder in folders:
        suffix = folder.rsplit("_", 1)[1]
        if not suffix.isdigit():
            raise MeasureError(f"{folder}: not a numbered sample")
        numbered.append((int(suffix), folder))
    numbered.sort()
    if expected is not None and len(numbered) != expected:
        raise MeasureError(f"{base}: {len(numbered)} samples, expected {expected}")
    return [(number, sample_offset(folder)) for number, folder in numbered]


# sign-off records

def record_signoff(name, output, build=BUILD, runs=RUNS):
    """Copy a whole run's spec table and values with its verdict line into runs/signoff/."""
    spec = os.path.join(build, name, "spec")
    for part in ("table.md", "values.csv"):
        if not os.path.isfile(os.path.join(spec, part)):
            raise MeasureError(f"{os.path.join(spec, part)}: missing")
    if not os.path.isfile(output):
        raise MeasureError(f"{output}: missing")
    with open(output, errors="replace") as handle:
        lines = [line.rstrip() for line in handle if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise MeasureError(f"{output}: no verdict line at its end")
    folder = os.path.join(runs, "signoff")
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(os.path.join(spec, "table.md"), os.path.join(folder, f"{name}.table.md"))
    shutil.copyfile(os.path.join(spec, "values.csv"), os.path.join(folder, f"{name}.values.csv"))
    notes = [line.strip() for line in lines if line.strip().startswith(("note:", "fail "))]
    with open(os.path.join(folder, f"{name}.verdict.txt"), "w") as handle:
        handle.write("\n".join(notes + [lines[-1]]) + "\n")
    return lines[-1]


# command line

CURVES = {
    "settle": ("settle_{corner}.csv", settle_curve),
    "stability": ("loop_gain_{corner}.csv", loop_curve),
    "hcg_linearity": ("hcg_levels_{corner}.csv", lambda folder: linearity_curve(folder, "hcg_linearity")),
    "lcg_linearity": ("lcg_levels_{corner}.csv", lambda folder: linearity_curve(folder, "lcg_linearity")),
}


def record(kind, name, target, build=BUILD, runs=RUNS):
    """Write one record and return the paths written."""
    script = f"python3 -m measure.curves {kind}" + (f" {name}" if name else "")
    if kind in CURVES:
        pattern, reader = CURVES[kind]
        folder = run_folder(kind, name, build)
        header, rows = reader(folder)
        path = os.path.join(runs, "curves", pattern.format(corner=os.path.basename(folder)))
        write_csv(path, f"make {target}: {script}, from {folder}", header, rows)
        return [path]
    if kind == "column":
        folder = run_folder("column", name, build)
        rows, events = sequence_curve(folder)
        paths = [os.path.join(runs, "curves", f"sequence_{name}.csv"),
                 os.path.join(runs, "curves", f"sequence_events_{name}.csv")]
        write_csv(paths[0], f"make {target}: {script}, from {folder}", SEQUENCE_HEADER, rows)
        write_csv(paths[1], f"make {target}: {script}, from {folder}/column.meta", EVENT_HEADER, events)
        return paths
    if kind == "offset":
        samples = offset_samples(build, int(name) if name else None)
        path = os.path.join(runs, "mc", "offset_samples.csv")
        write_csv(path, f"make {target}: {script}, from {build}/column.sim.offset/spec/offset/tt_sample_*",
                  ["sample", "hcg_offset_mv"], samples)
        return [path]
    raise MeasureError(f"unknown record {kind}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.curves")
    parser.add_argument("--target", default="curves", help="make target that runs this, for the comment line")
    parser.add_argument("kind", choices=sorted(CURVES) + ["column", "offset", "signoff"])
    parser.add_argument("name", nargs="?", help="corner; sample count for offset; configuration for signoff")
    parser.add_argument("output", nargs="?", help="signoff only: the file that holds the run's output")
    args = parser.parse_args(argv)
    try:
        if args.kind == "signoff":
            if not args.name or not args.output:
                raise MeasureError("signoff needs the configuration's name and the run's output file")
            print(f"{args.name}: {record_signoff(args.name, args.output)}, recorded in {RUNS}/signoff/")
            return 0
        if args.kind != "offset" and not args.name:
            raise MeasureError(f"{args.kind} needs a corner")
        for path in record(args.kind, args.name, args.target):
            print(f"recorded {path}")
    except MeasureError as error:
        print(f"error: {args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
