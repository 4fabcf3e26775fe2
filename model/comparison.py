"""The model's figures beside the transistors' records, or beside its own figures under a planted fault."""

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "column.limits.toml")

# model figure: record file, its figure, and whether the record is a mismatch run at tt alone
RECORDS = {
    "hcg_gain": ("column", "hcg_gain", False),
    "lcg_gain": ("column", "lcg_gain", False),
    "gain_ratio": ("column", "gain_ratio", False),
    "hcg_offset_mv": ("offset", "hcg_offset_mv", True),
    "hcg_inl_pct": ("hcg_linearity", "inl_pct", False),
    "hcg_range_v": ("hcg_linearity", "range_v", False),
    "lcg_inl_pct": ("lcg_linearity", "inl_pct", False),
    "lcg_range_v": ("lcg_linearity", "range_v", False),
    "hcg_noise_uv": ("noise", "hcg_noise_uv", False),
    "reset_sample_uv": ("noise", "reset_sample_uv", False),
    "amplify_uv": ("noise", "amplify_uv", False),
    "adc_ktc_uv": ("noise", "adc_ktc_uv", False),
}
MISMATCH_CORNER = "tt"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"({_NUMBER})")
_SPREAD = re.compile(rf"({_NUMBER})\.\.({_NUMBER})\(sigma ({_NUMBER})\)")
_LINE = re.compile(r"^([a-z_][a-z0-9_]*) ([a-z0-9_]+)((?: [^:]+)?): (.*)$")
_PAIR = re.compile(r"([a-z_][a-z0-9_]*)=(.*)")


class ComparisonError(Exception):
    """A record that is missing, or a line of one that cannot be read."""


def parse_value(text, where):
    """A figure as a float, or a mismatch spread as (low, high, sigma)."""
    if _VALUE.fullmatch(text):
        return float(text)
    spread = _SPREAD.fullmatch(text)
    if spread:
        return tuple(float(group) for group in spread.groups())
    raise ComparisonError(f"{where}: unparsed value {text!r}")


def parse_record(text, path, bench):
    """{(corner, mismatch): (conditions, {figure: value})} from the output of `signoff sim`."""
    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        corner, conditions, body = match.group(2), match.group(3).strip(), match.group(4)
        mismatch = conditions.split()[:1] == ["mismatch"]
        figures = {}
        for item in body.split(", "):
            pair = _PAIR.fullmatch(item.strip())
            if not pair and not figures:
                raise ComparisonError(f"{path}:{number}: {bench} at {corner} gave no figures: {body[:200]}")
            if not pair:
                raise ComparisonError(f"{path}:{number}: unparsed figure {item.strip()!r}")
            figures[pair.group(1)] = parse_value(pair.group(2), f"{path}:{number}")
        runs[(corner, mismatch)] = (conditions, figures)
    if not runs:
        raise ComparisonError(f"{path}: no line of bench {bench}")
    return runs


def read_record(path, bench):
    """parse_record of a recorded file."""
    if not os.path.isfile(path):
        raise ComparisonError(f"{path}: missing")
    with open(path) as handle:
        return parse_record(handle.read(), path, bench)


def corners_of(limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise ComparisonError(f"{limits}: no corners")
    return [(corner["name"], corner["vdd"], corner["temp"]) for corner in corners]


def _format(value):
    if isinstance(value, tuple):
        low, high, sigma = value
        return f"{low:.4g} to {high:.4g}, sigma {sigma:.3g}"
    return f"{value:.5g}"


def _row(*cells):
    return "| " + " | ".join(cells) + " |"


def compare(model_path, records, corners):
    """Markdown rows per corner: model figure, transistors' figure, their ratio less one."""
    model = read_record(model_path, "model")
    loaded = {}
    sections = []
    for corner, vdd, temp in corners:
        if (corner, False) not in model:
            raise ComparisonError(f"{model_path}: no model run at {corner}")
        model_figures = model[(corner, False)][1]
        rows = []
        for name, value in model_figures.items():
            if name not in RECORDS:
                if name not in ("hcg_gain_transistors", "gain_agreement_pct"):
                    rows.append(_row(name, _format(value), "none recorded", "", ""))
                continue
            bench, figure, mismatch = RECORDS[name]
            if mismatch and corner != MISMATCH_CORNER:
                rows.append(_row(name, _format(value), f"mismatch run at {MISMATCH_CORNER} only", "", bench))
                continue
            if bench not in loaded:
                loaded[bench] = read_record(os.path.join(records, bench + ".txt"), bench)
            run = loaded[bench].get((corner, mismatch))
            if run is None:
                raise ComparisonError(f"{bench}.txt: no {'mismatch ' if mismatch else ''}run at {corner}")
            conditions, figures = run
            if figure not in figures:
                raise ComparisonError(f"{bench}.txt: no {figure} at {corner}")
            measured = figures[figure]
            difference = ""
            if not isinstance(measured, tuple) and not isinstance(value, tuple) and measured != 0:
                difference = f"{(value / measured - 1) * 100:+.2f} %"
            source = f"{bench}.{figure}" + (f" ({conditions})" if conditions else "")
            rows.append(_row(name, _format(value), _format(measured), difference, source))
        sections.append((f"{corner} ({vdd:g} V, {temp:g} C)", rows))
    return sections


def write(model_path, records, output, corners):
    sections = compare(model_path, records, corners)
    lines = [
        f"Written by python3 -m model.comparison from {model_path} and the records in {records}.",
        "",
        "# Model against transistors",
        "",
        "Each figure of the model at a corner stands beside the same figure of the transistors' "
        "recorded run at that corner, with the model's value over the transistors' less one. "
        "Noise figures on both sides are estimates. The transistors' LCG linearity is recorded at "
        "3.0 V and 0 C at every corner, and their offset is the spread of the mismatch run at tt, "
        "while the model gives the systematic injection offset.",
    ]
    for title, rows in sections:
        lines += ["", f"## {title}", "", _row("figure", "model", "transistors", "model / transistors - 1", "record"),
                  "|---|---|---|---|---|"] + rows
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def fault_rows(before_path, after_path, corner=MISMATCH_CORNER):
    """Rows of each model figure at one corner, without and with the fault, and the change."""
    before = read_record(before_path, "model").get((corner, False))
    after = read_record(after_path, "model").get((corner, False))
    if before is None or after is None:
        raise ComparisonError(f"no model run at {corner} in {before_path if before is None else after_path}")
    rows = []
    for name, value in before[1].items():
        if name not in after[1]:
            raise ComparisonError(f"{after_path}: no {name} at {corner}")
        faulty = after[1][name]
        change = f"{(faulty / value - 1) * 100:+.2f} %" if value != 0 else ""
        rows.append(_row(name, _format(value), _format(faulty), change))
    return rows


def write_fault(before_path, after_path, patch, output):
    with open(patch) as handle:
        reason = []
        for line in handle:
            if line.startswith("--- "):
                break
            reason.append(line.strip())
    while reason and not reason[-1]:
        reason.pop()
    rows = fault_rows(before_path, after_path)
    lines = [
        f"Written by python3 -m model.comparison fault from {before_path} and {after_path}.",
        "",
        "# The model under a planted fault",
        "",
        f"The model bench at {MISMATCH_CORNER}, on the project as it is and on a copy with {patch} applied "
        "and rebuilt. The patch reads:",
        "",
    ] + ["> " + line if line else ">" for line in reason] + [
        "",
        _row("figure", "as built", "with the fault", "change"),
        "|---|---|---|---|",
    ] + rows
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if argv[:1] == ["fault"] and len(argv) == 5:
        try:
            write_fault(argv[1], argv[2], argv[3], argv[4])
        except (ComparisonError, OSError) as error:
            print(f"error: comparison: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: python3 -m model.comparison MODEL_TXT RECORDS_FOLDER OUTPUT\n"
              "       python3 -m model.comparison fault BEFORE_TXT AFTER_TXT PATCH OUTPUT", file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1], argv[2], corners_of())
    except (ComparisonError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: comparison: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
