#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the records in runs/, or with --typ the picture of one column run."""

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
from measure.data import MeasureError  # noqa: E402
from model.comparison import ComparisonError, parse_record  # noqa: E402

DPI = 100
PNG_LIMIT = 100_000
CONFIGS = ("column", "ota", "sc_net")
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
            raise MeasureError(f"{path}: missing, {MAKERS.get(parts[0], 'see runs/README.md')}")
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
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic" and spec["config"] == "column":
        return "extracted core"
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
            if source in ("extracted core", "model"):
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


def layout_sizes(records):
    path = records.path("layout", "sizes.txt")
    sizes = {}
    pattern = re.compile(r"^(\w+): width (" + NUMBER + r") um, height (" + NUMBER + r") um, area (" + NUMBER + r") um2")
    for line in records.text("layout", "sizes.txt").splitlines():
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"{path}: unparsed line: {line}")
        sizes[match.group(1)] = tuple(float(match.group(k)) for k in (2, 3, 4))
    if set(sizes) != {"ota", "sc_net", "core"}:
        raise MeasureError(f"{path}: needs ota, sc_net and core")
    pitch = re.search(r"column pitch (" + NUMBER + r") um", records.text("layout", "sizes.txt"))
    if not pitch:
        raise MeasureError(f"{path}: no column pitch")
    return sizes, float(pitch.group(1))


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


def plot_noise(bench, model, path, title):
    figure, axis = plt.subplots(figsize=(7, 3.4))
    positions = np.arange(len(NOISE_PARTS))
    for shift, (label, parts, color) in zip((-0.2, 0.2), (("transistors, .noise estimate", bench, "tab:blue"),
                                                           ("model", model, "tab:orange"))):
        heights = [parts.get(name, np.nan) for name, _ in NOISE_PARTS]
        axis.bar(positions + shift, heights, 0.38, label=label, color=color)
        for x, height in zip(positions + shift, heights):
            if np.isfinite(height):
                axis.text(x, height, f"{height:.0f}", ha="center", va="bottom", fontsize=7)
    axis.set_xticks(positions, [label for _, label in NOISE_PARTS], fontsize=8)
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


def write_datasheet(runs, out, root=ROOT):
    records = Records(runs)
    specs = spec_rows(root)
    if not os.path.isfile(os.path.join(root, "doc", "core.png")):
        raise MeasureError("doc/core.png: missing, run `make layout`")
    results = result_rows(records, specs)
    sizes, pitch = layout_sizes(records)
    os.makedirs(out, exist_ok=True)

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
    noise_path = records.path("corners", "noise.txt")
    bench_noise = corner_figures(records.text("corners", "noise.txt"), "noise", "tt", noise_path)
    need(bench_noise, ["hcg_noise_uv", "reset_sample_uv", "amplify_uv", "adc_ktc_uv", "pixel_noise_uv"], noise_path)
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

    plots = {
        "sequence": plot_sequence(sequence, events, os.path.join(out, "sequence.png"),
                                  "readout sequence at tt, extracted core, runs/curves/sequence_tt.csv"),
        "transfer": plot_transfer(model, levels, os.path.join(out, "transfer.png"),
                                  "model: runs/model/model_*.csv; transistors on the extracted core: "
                                  "runs/curves/*_levels_*.csv"),
        "settling": plot_settling(settle, settle_us[0], os.path.join(out, "settling.png"),
                                  "HCG full-scale step at ss_hot, extracted core, runs/curves/settle_ss_hot.csv"),
        "noise": plot_noise(bench_noise, model_figures, os.path.join(out, "noise.png"),
                            "HCG noise at tt referred to col: runs/corners/noise.txt (extracted core) "
                            "and runs/model/model.txt"),
        "loop": plot_loop(loop, margins, os.path.join(out, "loop_gain.png"),
                          "OTA loop gain at tt, extracted core, runs/curves/loop_gain_tt.csv"),
        "offset": plot_offset(samples, sigma, os.path.join(out, "offset.png"),
                              f"HCG offset, {samples.size} mismatch samples at tt, extracted core\n"
                              "runs/mc/offset_samples.csv"),
    }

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
    size_table = markdown_table(
        ["cell", "width (um)", "height (um)", "area (um2)"],
        [[cell] + [f"{value:g}" for value in sizes[cell]] for cell in ("ota", "sc_net", "core")])
    noise_table = markdown_table(
        ["part", "transistors, tt (uVrms)", "model, tt (uVrms)"],
        [[label, f"{bench_noise[name]:.1f}" if name in bench_noise else "inside the two parts above",
          f"{model_figures[name]:.1f}"] for name, label in NOISE_PARTS])
    verdicts = markdown_table(["configuration", "verdict of `make signoff`, runs/signoff/"],
                              [[f"signoff/{config}.toml", verdict(records, config)] for config in CONFIGS])

    text = TEMPLATE.format(
        results=result_table, sizes=size_table, pitch=f"{pitch:g}", noise_table=noise_table,
        timing=markdown_table(["step", "time (us)", "ph_rst", "ph_out", "ph_ls", "what happens"], timing),
        verdicts=verdicts, pixel=f"{bench_noise['pixel_noise_uv']:.1f}",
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

Every figure below names the record it comes from and whether it was computed by the Python model, on the schematic, or with ota and sc_net extracted from their drawn layout ("extracted core", with col_sink and bias as schematics with estimated wire loads). Each binding figure is the worst over the four corners of the specification (tt 3.3 V 27 C, ss_hot 3.0 V 70 C, ss_cold 3.0 V 0 C, ff_cold 3.6 V 0 C) unless its row names fewer.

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
          ph_ls   |          Cser 15 units and a 0.3-unit trim        ADC capacitor,
                  +-- plate reset to vss (ph_rst and not ph_ls)       10 units
```

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | one analog supply |
| col | input | 0.35 V to vdd - 1.3 V | pixel column line, loaded by the 3.1 uA sink inside |
| out | output | vclamp to vclamp + 0.84 V | the ADC's sampling capacitor, which must be 10 units of the array's cap_cmim |
| vclamp | input | 1.30 V | OTA reference and clamp level, from the chip's reference buffer |
| ibias | input | 1.0 uA into the pin | reference current of the bias tree |
| ph_rst, ph_out, ph_ls | input | vss or vdd | switch phases, high closes the switch |

The ADC's capacitor is part of the LCG divider, so it must be drawn from the same MIM units as the array, which makes the cap corners cancel in the gain ratio.

## Operating range

| condition | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | 0 to 70 C |
| column input | 0.35 V to vdd - 1.3 V, as in the pin table |
| HCG input span | 0.14 V of column step for 0.84 V at `out` |
| LCG input span | 1.3 V of column step |

The thick-oxide devices are rated for 3.3 V between any two terminals, and the top of the supply range is 3.6 V. The inverters and switches of sc_net see the full supply, so they are overstressed by 0.3 V at 3.6 V. Their lifetime there has not been simulated or checked, and a sensor that runs at the top of the range must take that as a reliability risk.

## Readout sequence

A read is an HCG reset and signal pair followed by an LCG signal and reset pair, with a 10 us conversion window after each ADC sample in which every phase and the pixel are held. The times below are those of the column testbench (`signoff sim signoff/column.toml column --corner tt`, recorded in runs/curves/sequence_events_tt.csv), counted from the start of the HCG reset. A phase at 1 closes its switch.

{timing}

The ADC samples `out` at the two sample instants. The reset level is stored on Cs when ph_rst opens, and the LCG signal level is stored on Cser when ph_out opens. Both instants open a switch whose two sides sit at vclamp, so their charge injection is a fixed offset that cancels in the gains.

![readout sequence]({sequence})

The picture shows the whole sequence on the extracted core at tt for two signal levels, lane a near dark and lane b near full scale.

## Results

{verdicts}

{results}

The column's configuration simulates ota and sc_net from their extracted layout and col_sink and bias as schematics ("extracted core" above). signoff's own table in runs/signoff/ calls those rows "on the schematic", because two of the four cells have no layout. "Typical" is the value at tt (for the LCG rows, tt at 3.0 V and 0 C). "Worst" and "Where" are signoff's worst over the row's corners. A row read in every mismatch sample gives its spread as typical. The noise figures are estimates from `.noise` plus sampled kT/C, because ngspice has no periodic noise analysis. The kit's MIM model has no voltage coefficient, so the INL figures hold only the nonlinearity of the switches, the OTA and the sink. The model's own figures beside the transistors' are in runs/model/comparison.md.

## Transfer and linearity

![HCG and LCG transfer and INL]({transfer})

The grey curves are the model's transfer and INL over the full span at tt. The markers are the levels of the hcg_linearity and lcg_linearity testbenches on the extracted core. Their INL is each level's distance from the best straight line through the levels of the required span (0.145 V at HCG, 1.32 V at LCG), in percent of that span's output, so the largest marker is the bench's inl_pct. The HCG levels past the span show where `out` reaches its top rail, and the LCG levels past the span show where the column reaches its bottom.

## Settling

![HCG settling]({settling})

A full-scale HCG step through the pixel follower at ss_hot, its slowest corner, on the extracted core. The lower plot is the distance of `out` from its final value, and the marked time is the hcg_settle figure of the sign-off run.

## Noise

![noise breakdown]({noise})

{noise_table}

The transistor figures are the noise testbench's estimate at tt on the extracted core (runs/corners/noise.txt). Its reset-sample and amplify parts each include the devices' 1/f noise and the column sink, which the model (runs/model/model.txt) lists apart. The pixel follower's own noise is not part of the readout figure. At tt it is {pixel} uVrms at col, double sampled.

From the model at tt, the dynamic range is {dr} dB with pixel conversion gains of 160 and 10 uV/e-, from an HCG noise floor of {floor} e- to an LCG full scale of {full_scale} ke-.

## Stability

![loop gain]({loop})

The OTA's loop gain by Tian's two injections at its inverting input, at tt on the extracted core, in the HCG amplify configuration and in unity-gain reset at the lightest load of the sequence (the LCG read after ph_out opens). The phase margins in the legend are the sign-off run's figures at tt.

## Offset

![offset histogram]({offset})

The HCG output offset after double sampling, without trim, over {samples} fixed-seed mismatch samples at tt on the extracted core (`make mc`, runs/mc/). Its sigma is {sigma} mV.

## Layout

![core](core.png)

The core is ota and sc_net from `make layout`, the network placed above the OTA. Its width is the column pitch, {pitch} um. Area and pitch gate no row.

{sizes}

The wiring between the two cells in the core is not drawn yet. The simulations join them as nets, so that wire is not in any figure above.
"""


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--runs", default=os.path.join(ROOT, "runs"), help="folder of the records")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--typ", nargs=2, metavar=("RUN", "PNG"), help="draw one column run into a picture")
    args = parser.parse_args(argv)
    try:
        if args.typ:
            folder, png = args.typ
            rows, events = sequence_curve(folder)
            sequence = dict(zip(SEQUENCE_HEADER, np.array(list(rows)).T))
            events = {"time_us": np.array([event[0] for event in events]),
                      "ph_rst": np.array([event[1] for event in events]),
                      "ph_out": np.array([event[2] for event in events]),
                      "ph_ls": np.array([event[3] for event in events]),
                      "label": [event[4] for event in events]}
            print(f"typical run: {plot_sequence(sequence, events, png, folder)}")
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
