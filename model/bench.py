"""The model's command bench: block benches at the corner, the model, and its gain against the transistors."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import equations, netlist
from .parameters import Column, Conditions, ModelError, Ota, Switches

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECKS = {
    "hcg_read": "benches/hcg_read.sp",
    "ota_open_loop": "benches/blocks/ota_open_loop.sp",
    "sc_net_inject": "benches/blocks/sc_net_inject.sp",
    "sc_net_junction": "benches/blocks/sc_net_junction.sp",
    "col_sink_dc": "benches/blocks/col_sink_dc.sp",
}
# the lane that holds the ADC's sampling capacitor, adc_cap
LANE = "benches/lane.spice"
OTA_LEVELS_MV = (1250, 1450, 1700, 1950, 2200)
OUT_LEVELS_MV = tuple(range(1300, 2301, 100))
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SPICE_USERINIT_DIR")

# two ngspice runs at once, each on one thread
WORKERS = 2

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)
_FAILURE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|transient op started"
                      r"|source stepping failed", re.IGNORECASE)


class BenchError(Exception):
    """A simulation that failed, or a log that does not give its figures."""


def parse_log(text, deck):
    """Figures printed as `name = number` in an ngspice log, failing on any error in it."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if _FAILURE.search(line):
            raise BenchError(f"{deck}: log line {number}: {line.strip()}")
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if _NOT_FINITE.fullmatch(value):
            raise BenchError(f"{deck}: log line {number}: {name} is not finite")
        if not _NUMBER.fullmatch(value):
            raise BenchError(f"{deck}: log line {number}: unparsed figure: {line.strip()}")
        if name in figures and figures[name] != float(value):
            raise BenchError(f"{deck}: {name} is printed twice with different values")
        figures[name] = float(value)
    return figures


def need(figures, deck, *names):
    """The named figures of one deck, failing on any that is missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck}: no figure {', '.join(missing)} in the log")
    return [figures[name] for name in names]


def write_deck(text, header, netlist_path, root):
    """run.sp of a deck: its title, the corner's header and netlist, then its body with $ROOT resolved."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    deck = [lines[0], f".include {header}", f".include {netlist_path}"]
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            raise BenchError(f"a deck takes its models from the corner's header: {line.strip()}")
        if keyword in (".include", ".inc"):
            if len(words) != 2 or not words[1].startswith("$ROOT/"):
                raise BenchError(f"include outside the project: {line.strip()}")
            line = f"{words[0]} {root}/{words[1][len('$ROOT/'):]}"
        elif "$ROOT" in line and not line.lstrip().startswith("*"):
            raise BenchError(f"$ROOT outside an include: {line.strip()}")
        deck.append(line)
    return "\n".join(deck) + "\n"


def mim_deck(geometries):
    """One cap_cmim of each geometry, each measured by its AC current, printed as c_0_ff, c_1_ff, ..."""
    if not geometries:
        raise BenchError("no MIM geometry to measure")
    lines = ["model MIM: capacitance of each cap_cmim geometry of the netlist", ""]
    for index, (width, length) in enumerate(geometries):
        lines.append(f"v{index} plate{index} 0 dc 0 ac 1")
        lines.append(f"x{index} plate{index} 0 cap_cmim w={width:.9g} l={length:.9g}")
    lines += ["", ".control", "set num_threads=1", "ac lin 1 100k 100k"]
    for index in range(len(geometries)):
        lines += [
            f"let c_{index}_ff = -imag(i(v{index})) / (2 * pi * real(frequency)) * 1e15",
            f"if c_{index}_ff > 0",
            f'  echo "c_{index}_ff = $&c_{index}_ff"',
            "else",
            f'  echo "error: no capacitance for geometry {index}"',
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_values(figures, geometries):
    """{(w, l): farads} from the MIM deck's figures."""
    names = [f"c_{index}_ff" for index in range(len(geometries))]
    return {geometry: value * 1e-15
            for geometry, value in zip(geometries, need(figures, "mim", *names))}


def run_deck(folder, name, text):
    """Write NAME/run.sp under the folder, run ngspice on it there and return its log."""
    directory = os.path.join(folder, name)
    os.makedirs(directory, exist_ok=True)
    log_path = os.path.join(directory, "run.log")
    if os.path.exists(log_path):
        os.remove(log_path)
    with open(os.path.join(directory, "run.sp"), "w") as handle:
        handle.write(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        first = next((line.strip() for line in text.splitlines() if _FAILURE.search(line)), "no error line")
        raise BenchError(f"{name}: ngspice exited with {result.returncode} ({first}), see {log_path}")
    return text


def run_decks(folder, decks):
    """Run every deck, two at a time, and return the figures of each."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = {name: pool.submit(run_deck, folder, name, text) for name, text in decks.items()}
        return {name: parse_log(future.result(), name) for name, future in logs.items()}


def block_inputs(figures):
    """Ota, Switches and Column of the corner from the block benches' figures."""
    gains = need(figures["ota_open_loop"], "ota_open_loop",
                 *[f"dc_gain_{level}mv_db" for level in OTA_LEVELS_MV])
    gm, white, corner = need(figures["ota_open_loop"], "ota_open_loop",
                             "gm_in_us", "noise_white_nv", "fcorner_khz")
    ota = Ota(levels=tuple(level / 1e3 for level in OTA_LEVELS_MV), gains_db=tuple(gains),
              gm=gm * 1e-6, white_density=white * 1e-9, flicker_corner=corner * 1e3)

    inject, release = need(figures["sc_net_inject"], "sc_net_inject", "inject_fc", "release_fc")
    capacitance = need(figures["sc_net_junction"], "sc_net_junction",
                       *[f"c_out_{level}mv_ff" for level in OUT_LEVELS_MV])
    switches = Switches(reset_charge=inject * 1e-15, release_charge=release * 1e-15,
                        out_levels=tuple(level / 1e3 for level in OUT_LEVELS_MV),
                        out_capacitance=tuple(value * 1e-15 for value in capacitance))

    sink, = need(figures["col_sink_dc"], "col_sink_dc", "col_noise_uv")
    return ota, switches, Column(sink_noise=sink * 1e-6)


def write_curve(path, steps, outputs, inl, about):
    with open(path, "w") as handle:
        handle.write(f"# {about}\n")
        handle.write("col_step_v,out_v,inl_pct\n")
        for row in zip(steps, outputs, inl):
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    values = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {values[name]!r}") from None
    return values


def bench():
    """Run the bench at the corner that signoff sets, print its figures and write the curves."""
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    header, netlist_path = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    with open(netlist_path) as handle:
        netlist_text = handle.read()
    with open(os.path.join(ROOT, LANE)) as handle:
        lane_text = handle.read()
    with open(os.path.join(ROOT, DECKS["hcg_read"])) as handle:
        vclamp = netlist.source_level(handle.read(), "vclamp")
    geometries = netlist.mim_geometries(netlist_text, lane_text)

    decks = {}
    for name, path in DECKS.items():
        with open(os.path.join(ROOT, path)) as handle:
            decks[name] = write_deck(handle.read(), header, netlist_path, ROOT)
    decks["mim"] = write_deck(mim_deck(geometries), header, netlist_path, ROOT)
    figures = run_decks(folder, decks)

    capacitors = netlist.read_capacitors(netlist_text, mim_values(figures["mim"], geometries), lane_text)
    ota, switches, column = block_inputs(figures)
    conditions = Conditions(vdd=settings["SIGNOFF_VDD"], temp=settings["SIGNOFF_TEMP"], vclamp=vclamp)
    small, large, transistor_gain = need(figures["hcg_read"], "hcg_read", "dcol_a_v", "dcol_b_v", "hcg_gain")

    results, curves = equations.predict(capacitors, ota, switches, column, conditions, (small, large))
    model_gain = dict((name, value) for name, value, _ in results).get("hcg_gain")
    if model_gain is None:
        raise BenchError("the model gives no hcg_gain")
    results = list(results) + [
        ("hcg_gain_transistors", transistor_gain, "HCG gain of the whole column, slope between two lanes"),
        ("gain_agreement_pct", equations.agreement_pct(model_gain, transistor_gain),
         "model HCG gain against the transistors'"),
    ]
    for name, value, _ in results:
        if not math.isfinite(value):
            raise BenchError(f"the model gives {name} = {value}")

    corner = settings["SIGNOFF_CORNER"]
    for mode in ("hcg", "lcg"):
        steps, outputs, inl = (np.asarray(values, dtype=float) for values in curves[mode])
        write_curve(os.path.join(folder, f"model_{mode}.csv"), steps, outputs, inl,
                    f"{mode.upper()} transfer of the model at {corner}, written by python3 -m model bench")
    return results


def main():
    try:
        results = bench()
    except (BenchError, ModelError, OSError) as error:
        raise SystemExit(f"error: model bench: {error}")
    for name, value, about in results:
        if about:
            print(f"* {name}: {about}")
        print(f"{name} = {value:.6g}")
    return 0
