# ============================================================================
# datasheet.py   Datasheet of the filter from sign-off and model runs
# ============================================================================

import argparse
import csv
import dataclasses
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import gdstk
import numpy as np

from geode import plots

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("tt_27c_1v80", "ss_0c_1v62", "ff_70c_1v98")
MINUS   = "\u2212"

TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATES        = ("met", "missed", "measured", "not measured")

LABELS = {
    "cutoff":                      "cutoff",
    "passband_gain":               "passband gain at 1 Hz",
    "thd":                         "THD, 0.4 V peak differential, 25 Hz",
    "noise":                       "input-referred noise, 0.1 Hz to 1 kHz",
    "offset":                      "differential output offset",
    "cutoff_tenth":                "cutoff at one tenth of IREF",
    "supply_current":              "supply current",
    "function":                    "1 kHz rejection against 10 Hz, from power-up",
    "function_typical":            "tracking error against an ideal Butterworth",
    "stability_integrator":        "integrator phase margin",
    "stability_biquad":            "biquad loop phase margin",
    "model_agreement":             "model cutoff against the transistor-level cutoff",
    "dynamic_range":               "dynamic range, 1 % THD amplitude against noise",
    "output_steps":                "output steps on an ECG-like record",
    "power_up":                    "settling after power-up",
    "cell_gm_error":               "model Gm from the cells against the extracted core's",
    "cell_noise_error":            "model noise density from the cells against the extracted core's",
    "macro_cutoff":                "cutoff of the whole extracted macro",
    "core_surface_error":          "model core current against the extracted core's, over the 1 % THD reach",
    "transconductance":            "transconductor Gm, drawn core alone",
    "dc_gain":                     "transconductor DC gain, drawn core alone",
    "capacitor_ratio":             "C1 over C2, drawn capacitor array alone",
    "follower_gain":               "follower gain, drawn output buffer alone",
    "spread":                      "IB1 to IB4 spread, drawn bias tree alone",
    "cutoff_25hz":                 "cutoff at BW = 00",
    "cutoff_50hz":                 "cutoff at BW = 01",
    "cutoff_200hz":                "cutoff at BW = 11",
    "power_down_current":          "supply current in power-down",
    "power_down_current_typical":  "supply current in power-down, typical corner",
    "wake_up":                     "wake-up after PD falls",
    "bandwidth_step_down":         "settling after BW = 10 to 00",
    "bandwidth_step_up":           "settling after BW = 00 to 10",
    "tree_match_ib1":              "random error of tree output IB1",
    "tree_match_ib2":              "random error of tree output IB2",
    "tree_match_ib3":              "random error of tree output IB3",
    "tree_match_ib4":              "random error of tree output IB4",
    "tree_match_ibuf":             "random error of tree output IBUF",
}

# What a row's conditions hold beyond its configured description.  The
# power-down bench holds PD high for 12 ms before it falls.
CONDITIONS = {"wake_up": "after 12 ms of power-down. A longer power-down lengthens the wake-up."}

# Rows whose figures sit close to a round value get more digits, so that a
# ratio of 1.9997 does not print as 2.
DIGITS = {"capacitor_ratio": 6, "follower_gain": 5}

PINS = {
    "VDD":  ("supply", "positive supply, the bottom plate of the 36 damping capacitors"
                       " (0.8 pF each, one for each unit pair and main OTA), and the deep n-well"
                       " of the output followers"),
    "VSS":  ("ground", "substrate, and the bottom plates of the filter capacitors C1 and C2"),
    "INP":  ("input",  "positive input, 0.4 V peak differential at full scale, at VCM"),
    "INN":  ("input",  "negative input, 0.4 V peak differential at full scale, at VCM"),
    "OUTP": ("output", "positive buffered output"),
    "OUTN": ("output", "negative buffered output"),
    "IREF": ("input",  "reference current, sunk from this pin to VSS by the driving circuit"),
    "PD":   ("input",  "power-down, static CMOS level of 0 V or VDD. High clamps IREF to VSS and pulls"
                       " both outputs to 0 V, while C1 and C2 hold their charge, which leakage carries"
                       " toward VDD over a long power-down"),
    "BW1":  ("input",  "bandwidth select, high bit, static CMOS level of 0 V or VDD (section 5)"),
    "BW0":  ("input",  "bandwidth select, low bit, static CMOS level of 0 V or VDD (section 5)"),
}

# model-sweep summary keys, with the boolean and the share dictionary apart
SUMMARY_NUMBERS = ("cutoff_hz", "gain_1hz_db", "noise_uvrms", "thd_pct_0v4", "amplitude_1pct_v",
                   "dynamic_range_db", "mc_cutoff_mean_hz", "mc_cutoff_sigma_hz", "mc_offset_sigma_mv",
                   "analytic_cutoff_sigma_hz", "analytic_offset_sigma_mv", "gm_ns")

# Make targets of the recorded runs outside CI
MISMATCH_TARGET  = "make mismatch"
CROSSINGS_TARGET = "make crossings"
THD_TARGET       = "make thd-amplitude"
MODEL_SWEEP_TARGET = "make model-sweep"
RECORD_FILE      = "run.txt"

FIGURE_LABELS = {
    "ac.cutoff_hz":              "cutoff",
    "ac_tenth.cutoff_hz":        "cutoff at one tenth of IREF",
    "offset.offset_mv":          "offset",
    "transconductor.tc_gm_ns":   "transconductor Gm",
    "transconductor.tc_dc_gain": "transconductor DC gain",
}
MISMATCH_FIGURES  = ("ac.cutoff_hz", "ac_tenth.cutoff_hz", "offset.offset_mv")
CROSSING_FIGURES  = ("ac.cutoff_hz", "ac_tenth.cutoff_hz")
THD_FIGURE        = "thd.thd_pct"

# Two sigmas of the same samples on the same netlists differ only by the
# rounding of the printed samples.
SAME_SIGMA_TOLERANCE = 1e-3

# The sign-off's dynamic range and the sweep's come from the same model, so
# they must agree before the sweep's flag can mark the former as a bound.
SAME_RANGE_TOLERANCE_DB = 0.05

# Drawn blocks: run key, cell, name in the documents, copies in the filter.
# Each has its configuration signoff/CELL.toml, its sign-off run in a folder
# of its name, its GDS build/gds/CELL.gds and its picture doc/CELL.png.
DRAWN = (
    ("B", "transconductor", "transconductor core", 4),
    ("G", "cap_array",      "capacitor array",     2),
    ("H", "output_buffer",  "output buffer",       1),
    ("I", "bias_tree",      "bias tree",           1),
)

# The macro: run key, cell and configuration.  Its area is judged against
# the aim of the Geode-lowpass architecture, section 8.
MACRO_KEY    = "J"
MACRO_CELL   = "geode_lowpass"
MACRO_CONFIG = "geode_lowpass_macro"
MACRO_AIM_MM2 = 0.20

# Bandwidth settings: BW1 BW0, share of the nominal currents, and the row
# that holds the cutoff at the three corners.  BW = 10 is the setting of the
# specification, and its levels are the fixture's defaults.
SETTINGS = (
    ("00", 0.25, "cutoff_25hz"),
    ("01", 0.5,  "cutoff_50hz"),
    ("10", 1.0,  "cutoff"),
    ("11", 2.0,  "cutoff_200hz"),
)
SIGNOFF_SETTING   = "10"
DEFAULT_LEVELS    = {"pd": 0, "bw1": 1, "bw0": 0}
NOMINAL_CUTOFF_HZ = 100.0

# Benches of the mode rows, which section 5 lists in place of section 4
MODE_BENCHES = ("modes", "powerdown", "bandwidth_step", "tree_match")

# Figures that the modes and power-down benches print and no row reads
MODE_PRINTS       = ("cutoff_bw{setting}_hz", "idd_bw{setting}_ua", "irn_bw{setting}_uvrms")
POWERDOWN_PRINT   = "pd_output_mv"
POWERDOWN_CURRENT = "powerdown.pd_current_na"

# The modes bench and the ac bench simulate the same circuit at BW = 10, and
# the modes bench prints its cutoffs with six digits.
SAME_CUTOFF_TOLERANCE = 1e-3

# Crossings: the settings that `make crossings` runs, and the row whose limit
# judges a figure at another setting than BW = 10
CROSSING_SETTINGS = ("10", "11")
SETTING_LIMITS    = {"ac.cutoff_hz": "modes.cutoff_bw{setting}_hz"}

PLOTS = {"response": "response.png", "noise": "noise.png", "thd": "thd.png", "monte_carlo": "monte_carlo.png"}


class InputError(Exception):
    """An input of the datasheet is missing, garbled or inconsistent."""


# ----------------------------------------------------------------------------
# Numbers and text
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def show(value, digits=4):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    if "e" in text and abs(value) >= 1:
        text = f"{value:.0f}"
    return text.replace("-", MINUS)


def show_limit(minimum, maximum):
    if minimum is not None and maximum is not None:
        return f"{show(minimum)} to {show(maximum)}"
    if maximum is not None:
        return f"at most {show(maximum)}"
    if minimum is not None:
        return f"at least {show(minimum)}"
    return "none"


def margin(value, minimum, maximum):
    """Distance inside the nearer limit, negative outside it, zero with no limit."""
    distances = [sign * (value - bar) for sign, bar in ((1, minimum), (-1, maximum)) if bar is not None]
    return min(distances, default=0.0)


def worst(values, minimum, maximum):
    """The value nearest to or furthest beyond its limits, the first of equals."""
    if not values:
        raise InputError("no value to choose a worst from")
    return min(values, key=lambda value: margin(value, minimum, maximum))


# ----------------------------------------------------------------------------
# Sign-off tables
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class TableRow:
    about: str
    minimum: float
    maximum: float
    worst: float
    unit: str
    where: str
    state: str
    stretch: bool


@dataclasses.dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def statistic(self):
        _, _, rest = self.where.partition(", ")
        return rest


def split_cells(line, where):
    if not (line.startswith("|") and line.endswith("|")):
        raise InputError(f"{where}: not a table line")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def parse_limit(text, where):
    if text == "no limit":
        return None, None
    minimum = maximum = None
    for part in text.split(", "):
        word, _, bar = part.rpartition(" ")
        if word == "at least" and minimum is None:
            minimum = number(bar, where)
        elif word == "at most" and maximum is None:
            maximum = number(bar, where)
        else:
            raise InputError(f"{where}: limit {text!r} is not 'at least X', 'at most Y' or both")
    return minimum, maximum


def read_table(path):
    """Rows of a spec/table.md written by signoff."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0], path) != TABLE_HEADER or set(lines[1]) != {"|", "-"}:
        raise InputError(f"{path}: the header is not that of a specification table")
    rows = []
    for count, line in enumerate(lines[2:], start=3):
        where = f"{path}:{count}"
        cells = split_cells(line, where)
        if len(cells) != len(TABLE_HEADER):
            raise InputError(f"{where}: {len(cells)} cells, expected {len(TABLE_HEADER)}")
        about, limit, worst_text, unit, place, least, greatest, status = cells
        stretch = status.endswith(" (stretch)")
        state = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if state not in STATES:
            raise InputError(f"{where}: unknown status {status!r}")
        measured = state != "not measured"
        if measured != all((worst_text, place, least, greatest)) or not measured and any((worst_text, least, greatest)):
            raise InputError(f"{where}: status {status!r} does not agree with the figures")
        minimum, maximum = parse_limit(limit, where)
        rows.append(TableRow(about, minimum, maximum, number(worst_text, where) if measured else None,
                             unit, place, state, stretch))
    if not rows:
        raise InputError(f"{path} holds no row")
    return rows


def read_values(path):
    """{row name: [Value]} of a spec/values.csv written by signoff, in file order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for count, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{count}"
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise InputError(f"{where}: expected {len(VALUES_HEADER)} fields with a row and a place")
        name, place, text, unit, netlist = fields
        values.setdefault(name, []).append(Value(place, number(text, where), unit, netlist))
    return values


# ----------------------------------------------------------------------------
# Configuration, runs and the tree
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Config:
    path: Path
    name: str
    rows: list
    corners: list
    benches: dict


def read_config(path):
    """[[spec]], [[corner]] and [[bench]] of a configuration and the files it includes."""
    path = Path(path)
    if not (ROOT / path).is_file():
        raise InputError(f"{path} is missing")
    data = tomllib.loads((ROOT / path).read_text())
    rows, corners = [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner = read_config(included)
        rows += [dict(row, locked=True) for row in inner.rows]
        corners += inner.corners
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    corners += data.get("corner", [])
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    return Config(path, data.get("name", path.stem), rows, corners, benches)


@dataclasses.dataclass
class Run:
    key: str
    command: str
    verdict: str
    stale: list


def git(*arguments, root=ROOT):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def tree_state(outputs):
    """Commit of the tree, and the changed files other than the generator's own outputs."""
    commit = git("rev-parse", "--short=7", "HEAD").strip()
    owned = [os.path.relpath(Path(output).resolve(), ROOT) for output in outputs]
    changed = []
    for line in git("status", "--porcelain", "--untracked-files=all").splitlines():
        name = line[3:].split(" -> ")[-1].strip('"')
        if not any(name == own or name.startswith(own.rstrip("/") + "/") for own in owned):
            changed.append(name)
    return commit, changed


def read_run(key, folder, config, draft):
    """The command, verdict and stale inputs of a sign-off output folder."""
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        if not draft:
            raise InputError(f"{report} is missing, so {folder} is not the output of a whole `signoff run`"
                             " (--draft takes the output of `signoff sim`)")
        return Run(key, f"signoff sim {config.path} ... --out {folder}", "not a sign-off", [])
    try:
        data = json.loads(report.read_text())
        name, verdict, inputs = data["name"], data["verdict"], data["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{report}: not a signoff report ({error})") from None
    if name != config.name:
        raise InputError(f"{report} is the run of {name}, not of {config.name}")
    tracked = set(git("ls-files").splitlines())
    stale = sorted(path for path, digest in inputs.items() if path in tracked and (
        not (ROOT / path).is_file() or hashlib.sha256((ROOT / path).read_bytes()).hexdigest() != digest))
    return Run(key, f"signoff run {config.path}", f"SIGNOFF {verdict}", stale)


def read_pending(path, name):
    """{row name pattern: reason} of the pending list's rows on this configuration's spec check."""
    rows = {}
    path = ROOT / path
    if not path.is_file():
        raise InputError(f"{path} is missing")
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]):
            rows[parts[2]] = reason.strip()
    return rows


SOURCE_NAMES = {"transconductor": "core", "cap_array": "capacitor array", "output_buffer": "output buffer",
                "bias_tree": "bias tree", "geode_lowpass": "macro"}


def cell_sources(text):
    """'extracted core, other blocks schematic' and the like, from a run's cells.spice."""
    extracted = re.findall(r"(?m)^\* (\w+), extracted by ", text)
    schematic = [name for name, defined in re.findall(r"(?m)^\* (\w+)\s*\n\.subckt (\w+)", text) if name == defined]
    if not extracted and not schematic:
        raise InputError("the bench's cells.spice names no cell")
    extracted.sort(key=lambda name: (list(SOURCE_NAMES).index(name) if name in SOURCE_NAMES else len(SOURCE_NAMES),
                                     name))
    names = ", ".join(SOURCE_NAMES.get(name, name) for name in extracted)
    if extracted and schematic:
        return f"extracted {names}, other blocks schematic"
    return f"extracted {names}" if extracted else "schematic"


def bench_source(folder, bench, config):
    if "command" in config.benches.get(bench, {}):
        return "model"
    decks = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        raise InputError(f"{folder}/spec/{bench} holds no run with its cells.spice")
    return cell_sources(decks[0].read_text())


# ----------------------------------------------------------------------------
# Rows of the electrical table
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    label: str
    about: str
    bench: str
    minimum: float
    maximum: float
    unit: str
    stretch: bool
    locked: bool
    state: str
    by_corner: dict
    worst: float = None
    source: str = ""
    run: str = ""
    pending: str = ""
    figure: str = ""


def join_rows(config, table, values, draft=False):
    """One Row for each configured row, checked against both tables."""
    by_about = {row.get("about") or row["name"]: row for row in config.rows}
    names = {row["name"] for row in config.rows}
    if unknown := sorted(set(values) - names):
        raise InputError(f"values.csv names rows that {config.path} does not hold: {', '.join(unknown)}")
    found = {}
    for line in table:
        entry = by_about.get(line.about)
        if entry is None:
            raise InputError(f"table.md row {line.about!r} is not a row of {config.path}")
        found[entry["name"]] = line

    rows = []
    for entry in config.rows:
        name = entry["name"]
        line = found.get(name)
        if line is None and not draft:
            raise InputError(f"row {name} is missing from table.md")
        minimum, maximum = entry.get("min"), entry.get("max")
        row = Row(name, LABELS.get(name, entry.get("about", name)), entry.get("about", name),
                  entry.get("figure", "").rpartition(".")[0], minimum, maximum, entry.get("unit", ""),
                  bool(entry.get("stretch")), entry["locked"], "not run" if line is None else line.state, {},
                  figure=entry.get("figure", ""))
        if line is not None and (line.minimum, line.maximum) != (minimum, maximum):
            raise InputError(f"row {name}: table.md gives limits {line.minimum}, {line.maximum}, "
                             f"the configuration {minimum}, {maximum}")
        listed = values.get(name, [])
        measured = line is not None and line.state != "not measured"
        if measured != bool(listed):
            raise InputError(f"row {name}: table.md says {row.state!r} with {len(listed)} values in values.csv")
        if units := {value.unit for value in listed} - {row.unit}:
            raise InputError(f"row {name}: values.csv gives the unit {units.pop()!r}, the configuration {row.unit!r}")
        statistics = {value.statistic for value in listed}
        if len(statistics) > 1:
            raise InputError(f"row {name}: values of mixed kinds ({', '.join(sorted(statistics))})")
        if statistics and (statistic := statistics.pop()):
            row.label += f", {statistic}"
        for corner in dict.fromkeys(value.corner for value in listed):
            row.by_corner[corner] = worst([value.value for value in listed if value.corner == corner], minimum, maximum)
        if listed and minimum is None and maximum is None:
            # a row without a bound has no worst, so the table's figure need only be one of the values
            row.worst = line.worst
            if not any(math.isclose(value.value, line.worst, rel_tol=1e-4, abs_tol=1e-12) for value in listed):
                raise InputError(f"row {name}: table.md gives {line.worst:g}, which is no value of values.csv")
        elif listed:
            row.worst = worst([value.value for value in listed], minimum, maximum)
            if not math.isclose(row.worst, line.worst, rel_tol=1e-4, abs_tol=1e-12):
                raise InputError(f"row {name}: the worst of values.csv is {row.worst:g}, table.md gives {line.worst:g}")
        rows.append(row)
    return rows


def status_text(row):
    words = {"met": "met", "missed": "unmet", "measured": "measured", "not measured": "unmet, not measured",
             "not run": "not in this run"}[row.state]
    if row.pending:
        words += ", pending"
    return words


def read_signoff(key, folder, config_path, pending_path, draft):
    """Rows and run of one sign-off output folder."""
    folder = Path(folder)
    config = read_config(config_path)
    run = read_run(key, folder, config, draft)
    try:
        table, values = read_table(folder / "spec" / "table.md"), read_values(folder / "spec" / "values.csv")
        rows = join_rows(config, table, values, draft)
    except InputError as error:
        if not run.stale:
            raise
        raise InputError(f"{error}; the inputs of run {key} differ from the tree ({', '.join(run.stale[:5])}),"
                         f" so rerun `{run.command}`") from None
    pending = read_pending(pending_path, config.name)
    for row in rows:
        row.run = key
        row.pending = next((reason for pattern, reason in pending.items() if fnmatch.fnmatch(row.name, pattern)), "")
        try:
            row.source = bench_source(folder, row.bench, config)
        except InputError:
            if row.state not in ("not measured", "not run"):
                raise
    return config, run, rows


# ----------------------------------------------------------------------------
# Curves of the sign-off benches
# ----------------------------------------------------------------------------

def read_curve(path, names):
    """Columns of a wrdata file whose header holds exactly these names."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
    if header != list(names) or table.shape[1] != len(names):
        raise InputError(f"{path}: expected the columns {' '.join(names)}, found {' '.join(header)}")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise InputError(f"{path}: too few rows, or values that are not numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: the first column does not rise")
    return [table[:, column] for column in range(len(names))]


def bench_curves(folder, bench, file, names, corners):
    return {corner: read_curve(Path(folder) / "spec" / bench / corner / file, names) for corner in corners}


# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    command: str
    thd: dict
    monte_carlo: dict
    summary: dict
    record: object = None

    @property
    def runs(self):
        """Monte Carlo runs of the model at every corner, as its tables hold them."""
        counts = {len(cutoff) for cutoff, _ in self.monte_carlo.values()}
        if len(counts) != 1:
            raise InputError(f"the model sweep's Monte Carlo holds {', '.join(map(str, sorted(counts)))} runs"
                             " at different corners")
        return counts.pop()


def read_csv_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines or lines[0] != list(names):
        raise InputError(f"{path}: the header is not {','.join(names)}")
    if len(lines) < 3:
        raise InputError(f"{path}: fewer than two rows")
    rows = []
    for count, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise InputError(f"{path}:{count}: {len(fields)} fields, expected {len(names)}")
        rows.append([number(field, f"{path}:{count}") for field in fields])
    return [np.array(column) for column in zip(*rows)]


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    for key in SUMMARY_NUMBERS:
        if key not in data:
            raise InputError(f"{path}: no {key}")
        number(str(data[key]), f"{path} {key}")
    if not isinstance(data.get("amplitude_1pct_reached"), bool):
        raise InputError(f"{path}: amplitude_1pct_reached is not true or false")
    shares = data.get("noise_shares")
    if not isinstance(shares, dict) or not shares:
        raise InputError(f"{path}: no noise_shares")
    for block, share in shares.items():
        number(str(share), f"{path} noise_shares {block}")
    return data


def read_sweep(folder):
    """The model's long sweep at every corner, refused if any part is missing."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"the model sweep {folder} is missing (made by `make model-sweep`)")
    command = folder / "command.txt"
    if not command.is_file() or not command.read_text().strip():
        raise InputError(f"{command} is missing or empty")
    thd, monte_carlo, summary = {}, {}, {}
    for corner in CORNERS:
        amplitude, distortion = read_csv_columns(folder / corner / "thd_sweep.csv", ("amplitude_v", "thd_pct"))
        if np.any(np.diff(amplitude) <= 0) or amplitude[0] <= 0 or np.any(distortion < 0):
            raise InputError(f"{folder / corner / 'thd_sweep.csv'}: amplitudes must rise from above zero"
                             " and THD must not be negative")
        thd[corner] = (amplitude, distortion)
        _, cutoff, offset = read_csv_columns(folder / corner / "monte_carlo.csv", ("run", "cutoff_hz", "offset_mv"))
        monte_carlo[corner] = (cutoff, offset)
        summary[corner] = read_summary(folder / corner / "summary.json")
    record = read_record(folder, "C", MODEL_SWEEP_TARGET)
    return Sweep(command.read_text().strip(), thd, monte_carlo, summary, record)


# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Command:
    text: str
    config: Path
    benches: list
    corners: list
    samples: int
    at: dict
    out: Path


OPTIONS = ("--corner", "--samples", "--at", "-j", "--out")


def parse_command(text, where):
    """The parts of a `signoff sim` command line that the readers need."""
    words = text.split()
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise InputError(f"{where}: {text!r} is not a signoff sim command")
    benches, options, rest = [], {}, words[3:]
    while rest and not rest[0].startswith("-"):
        benches.append(rest.pop(0))
    while rest:
        option = rest.pop(0)
        if option not in OPTIONS or option in options or not rest:
            raise InputError(f"{where}: cannot read {option!r} in {text!r}")
        options[option] = rest.pop(0)
    if not benches or "--corner" not in options or "--out" not in options:
        raise InputError(f"{where}: {text!r} needs its benches, --corner and --out")
    samples = options.get("--samples", "0")
    if not samples.isdigit():
        raise InputError(f"{where}: --samples {samples!r} is not a count")
    at = {}
    if "--at" in options:
        name, _, settings = options["--at"].partition("=")
        if not name or not settings or "" in settings.split(","):
            raise InputError(f"{where}: --at {options['--at']!r} is not NAME=V1,V2")
        at = {name: settings.split(",")}
    return Command(text, Path(words[2]), benches, options["--corner"].split(","), int(samples), at,
                   Path(options["--out"]))


@dataclasses.dataclass
class Record:
    key: str
    target: str
    folder: Path
    commit: str
    inputs: list
    changed: int
    commands: list
    stale: list = dataclasses.field(default_factory=list)


def read_record(folder, key, target):
    """The run.txt that a recorded make target leaves, refused unless complete."""
    folder = Path(folder)
    path = folder / RECORD_FILE
    if not path.is_file():
        raise InputError(f"{path} is missing (made by `{target}`)")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[-1] != "complete":
        raise InputError(f"{path} does not end with 'complete', so `{target}` stopped part-way")
    fields, commands = {}, []
    for count, line in enumerate(lines[:-1], start=1):
        word, _, rest = line.partition(" ")
        if word == "run":
            commands.append(parse_command(rest.strip(), f"{path}:{count}"))
        elif word in ("commit", "folder", "inputs", "changed") and word not in fields and rest.strip():
            fields[word] = rest.strip()
        else:
            raise InputError(f"{path}:{count}: cannot read {line!r}")
    if missing := [word for word in ("commit", "folder", "inputs", "changed") if word not in fields]:
        raise InputError(f"{path}: no {', '.join(missing)} line")
    if not re.fullmatch(r"[0-9a-f]{7,40}", fields["commit"]):
        raise InputError(f"{path}: {fields['commit']!r} is not a commit")
    if not fields["changed"].isdigit():
        raise InputError(f"{path}: changed {fields['changed']!r} is not a count")
    if not commands:
        raise InputError(f"{path} names no run")
    # the outputs are found below the record wherever it now lies
    written = Path(fields["folder"])
    for command in commands:
        if not command.out.is_relative_to(written) or command.out == written:
            raise InputError(f"{path}: --out {command.out} lies outside the run's folder {written}")
        command.out = folder / command.out.relative_to(written)
    return Record(key, target, folder, fields["commit"], fields["inputs"].split(), int(fields["changed"]), commands)


def stale_inputs(record, root=ROOT):
    """Why the inputs that a recorded run simulated may differ from the tree, if they do."""
    reasons = []
    if record.changed:
        reasons.append(f"{record.changed} of its input files had local changes when it ran")
    differing = git("diff", "--name-only", record.commit, "--", *record.inputs, root=root).split()
    if differing:
        shown = ", ".join(differing[:5]) + ", ..." * (len(differing) > 5)
        reasons.append(f"{len(differing)} of its input files differ from commit {record.commit} ({shown})")
    return reasons


def place(text, where):
    """Corner, sample number and --at setting of a values.csv place."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+))?(?: (\w+)=(\S+))?", text)
    if not match:
        raise InputError(f"{where}: cannot read the place {text!r}")
    corner, sample, name, setting = match.groups()
    return corner, int(sample) if sample else 0, {name: setting} if name else {}


def setting_key(text):
    try:
        return float(text)
    except ValueError:
        return text


@dataclasses.dataclass
class Figures:
    """The values of one row of a recorded run, {(corner, sample, setting): value}."""
    name: str
    figure: str
    unit: str
    source: str
    values: dict


def recorded_figures(command):
    """{figure: Figures} of the rows on the command's benches, every place checked against the command."""
    config = read_config(command.config)
    if not any(row.get("figure", "").partition(".")[0] in command.benches for row in config.rows):
        return {}
    spec = command.out / "spec"
    where = spec / "values.csv"
    values = read_values(where)
    join_rows(config, read_table(spec / "table.md"), values, draft=True)
    settings = {name: [setting_key(text) for text in texts] for name, texts in command.at.items()}
    wanted = len(command.corners) * max(command.samples, 1) * math.prod(len(texts) for texts in settings.values())
    found = {}
    for row in config.rows:
        bench = row.get("figure", "").partition(".")[0]
        if bench not in command.benches:
            continue
        if row["name"] not in values:
            raise InputError(f"{where} holds no value of row {row['name']} ({row['figure']})")
        by_place = {}
        for value in values[row["name"]]:
            corner, sample, setting = place(value.where, f"{where} row {row['name']}")
            setting = {name: setting_key(text) for name, text in setting.items()}
            fits = corner in command.corners and set(setting) == set(settings) \
                and all(setting[name] in settings[name] for name in setting) \
                and (1 <= sample <= command.samples if command.samples else sample == 0)
            if not fits:
                raise InputError(f"{where}: {value.where!r} is no place of `{command.text}`")
            key = (corner, sample, tuple(sorted(setting.items())))
            if key in by_place:
                raise InputError(f"{where}: row {row['name']} lists {value.where!r} twice")
            by_place[key] = value.value
        if len(by_place) != wanted:
            raise InputError(f"{where}: row {row['name']} has {len(by_place)} of the {wanted} values"
                             f" that `{command.text}` makes")
        found[row["figure"]] = Figures(row["name"], row["figure"], row.get("unit", ""),
                                       bench_source(command.out, bench, config), by_place)
    return found


def record_figures(record):
    """{figure: [Figures]} over every command of a record, one entry for each command that gives it."""
    found = {}
    for command in record.commands:
        for figure, figures in recorded_figures(command).items():
            found.setdefault(figure, []).append(figures)
    return found


# ----------------------------------------------------------------------------
# Mismatch, crossings and transistor THD
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Spread:
    figure: str
    corner: str
    unit: str
    source: str
    values: np.ndarray

    @property
    def mean(self):
        return float(np.mean(self.values))

    @property
    def sigma(self):
        return float(np.std(self.values, ddof=1))


def read_mismatch(folder):
    """Spreads of the cutoff, the tenth cutoff and the offset over the samples of `make mismatch`."""
    record = read_record(folder, "D", MISMATCH_TARGET)
    for command in record.commands:
        if command.samples < 2 or command.at:
            raise InputError(f"{folder / RECORD_FILE}: `{command.text}` draws no mismatch samples")
    spreads = {}
    for figure, runs in record_figures(record).items():
        for figures in runs:
            for corner in dict.fromkeys(key[0] for key in figures.values):
                if (figure, corner) in spreads:
                    raise InputError(f"{folder / RECORD_FILE}: {figure} at {corner} is run twice")
                values = np.array([value for key, value in sorted(figures.values.items()) if key[0] == corner])
                spreads[figure, corner] = Spread(figure, corner, figures.unit, figures.source, values)
    for figure in MISMATCH_FIGURES:
        if not any(key[0] == figure for key in spreads):
            raise InputError(f"{folder} holds no spread of {figure}; rerun `{MISMATCH_TARGET}`")
    return record, spreads


def one_command(record, found, figure):
    runs = found.get(figure)
    if not runs:
        raise InputError(f"{record.folder} holds no {figure}; rerun `{record.target}`")
    if len(runs) > 1:
        raise InputError(f"{record.folder / RECORD_FILE}: {figure} comes from {len(runs)} commands")
    return runs[0]


@dataclasses.dataclass
class Crossing:
    figure: str
    setting: str
    unit: str
    source: str
    by_corner: dict


def command_setting(command, where):
    """BW1 BW0 of a command, from its --at over the fixture's default levels."""
    levels = {name: DEFAULT_LEVELS[name] for name in ("bw1", "bw0")}
    for name, texts in command.at.items():
        if name not in levels or len(texts) != 1:
            raise InputError(f"{where}: `{command.text}` sets {name} to {','.join(texts)}, which is no single"
                             " bandwidth setting")
        level = setting_key(texts[0])
        if level not in (0, 1):
            raise InputError(f"{where}: `{command.text}` sets {name} to {texts[0]}, not 0 or 1")
        levels[name] = int(level)
    return f"{levels['bw1']}{levels['bw0']}"


def read_crossings(folder):
    """{(setting, figure): Crossing} of every recorded row of `make crossings`, one value per crossing."""
    record = read_record(folder, "E", CROSSINGS_TARGET)
    where = folder / RECORD_FILE
    crossings = {}
    for command in record.commands:
        if command.samples:
            raise InputError(f"{where}: `{command.text}` is not a run at the crossings alone")
        setting = command_setting(command, where)
        for figure, figures in recorded_figures(command).items():
            if (setting, figure) in crossings:
                raise InputError(f"{where}: {figure} at BW = {setting} comes from two commands")
            crossings[setting, figure] = Crossing(figure, setting, figures.unit, figures.source,
                                                  {corner: value for (corner, _, _), value in figures.values.items()})
    for setting in CROSSING_SETTINGS:
        for figure in CROSSING_FIGURES:
            if (setting, figure) not in crossings:
                raise InputError(f"{folder} holds no {figure} at BW = {setting}; rerun `{CROSSINGS_TARGET}`")
    return record, crossings


def read_thd_points(folder):
    """{corner: (amplitudes, THD)} of the transistor-level thd runs of `make thd-amplitude`, and their source."""
    record = read_record(folder, "F", THD_TARGET)
    figures = one_command(record, record_figures(record), THD_FIGURE)
    command = next(command for command in record.commands if "thd" in command.benches)
    if list(command.at) != ["amplitude"] or command.samples:
        raise InputError(f"{folder / RECORD_FILE}: `{command.text}` is not a sweep of the amplitude alone")
    points = {}
    for corner in command.corners:
        pairs = sorted((dict(setting)["amplitude"], value)
                       for (place_corner, _, setting), value in figures.values.items() if place_corner == corner)
        amplitude, distortion = (np.array(column) for column in zip(*pairs))
        if amplitude[0] <= 0 or np.any(distortion < 0):
            raise InputError(f"{command.out}: amplitudes must be above zero and THD must not be negative")
        points[corner] = (amplitude, distortion)
    return record, points, figures.source


# ----------------------------------------------------------------------------
# Netlists, benches and layout
# ----------------------------------------------------------------------------

def top_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise InputError(f"{path} holds no .subckt {name}")


def deck_text(path, root=ROOT):
    """A deck's text followed by that of every project file that it includes through $ROOT."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    text = path.read_text()
    for name in re.findall(r"^\.include\s+\$ROOT/(\S+)", text, flags=re.MULTILINE | re.IGNORECASE):
        included = Path(root) / name
        if not included.is_file():
            raise InputError(f"{path} includes {included}, which is missing")
        text += "\n" + included.read_text()
    return text


def bench_parameter(path, text, pattern, what):
    found = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise InputError(f"{path}: expected one {what}, found {len(found)}")
    return found[0]


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise InputError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def fixture(path, root=ROOT):
    """Common mode, reference, source resistance, load and mode levels of an ac bench."""
    text = deck_text(path, root)
    values = {
        "vcm_v":      spice_number(bench_parameter(path, text, r"^\.param\s+vcm\s*=\s*(\S+)", "vcm")),
        "iref_a":     spice_number(bench_parameter(path, text, r"^\.param\s+iref\s*=\s*(\S+)", "iref")),
        "source_ohm": spice_number(bench_parameter(path, text, r"^Rsp\s+\S+\s+INP\s+(\S+)", "source resistor")),
        "load_f":     spice_number(bench_parameter(path, text, r"^Clp\s+OUTP\s+\S+\s+(\S+)", "load capacitor")),
    }
    for name in DEFAULT_LEVELS:
        values[name] = spice_number(bench_parameter(path, text, rf"^\.param\s+{name}\s*=\s*(\S+)", name))
    return values


def cell_box(path, name):
    """Width and height of a top cell in a GDS, in um."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing (made by `make layout`)")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.top_level() if cell.name == name]
    if len(cells) != 1 or cells[0].bounding_box() is None:
        raise InputError(f"{path} holds no drawn top cell {name}")
    (left, bottom), (right, top) = cells[0].bounding_box()
    scale = library.unit / 1e-6
    return (right - left) * scale, (top - bottom) * scale


def signoff_area(folder, name):
    """The cell's area from the LVS of its sign-off run, in um2."""
    report = Path(folder) / "report.json"
    figure = f"{name}.area_um2"
    try:
        area = json.loads(report.read_text())["figures"][figure]
    except OSError:
        raise InputError(f"{report} is missing") from None
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{report} gives no {figure}") from None
    if not isinstance(area, (int, float)) or area <= 0:
        raise InputError(f"{report} gives {figure} = {area!r}")
    return float(area)


@dataclasses.dataclass
class Block:
    key: str
    cell: str
    label: str
    copies: int
    width_um: float
    height_um: float
    area_um2: float
    picture: Path


# ----------------------------------------------------------------------------
# Restructured text
# ----------------------------------------------------------------------------

def heading(text, mark="="):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        for count, cell in enumerate(row):
            lines.append((("   * - " if count == 0 else "     - ") + str(cell)).rstrip())
    return lines + [""]


def literal(text):
    return ["::", ""] + ["    " + line if line else "" for line in text.splitlines()] + [""]


def image(path, out, width="90%"):
    return [f".. image:: {os.path.relpath(path, Path(out).parent)}", f"   :width: {width}", ""]


def corner_title(corner, config):
    for entry in config.corners:
        if entry["name"] == corner:
            return f"{entry['process']} {entry['temp']:g} °C {entry['vdd']:.2f} V"
    raise InputError(f"{config.path} has no corner {corner}")


TOP = """\
  INP  ---> [ biquad P: Gm 1, Gm 2, C1, C2 ] ---> OUTFP ---> [ output ] ---> OUTP
  INN  ---> [ biquad N: Gm 1, Gm 2, C1, C2 ] ---> OUTFN ---> [ buffer ] ---> OUTN
  IREF ---> [ bias tree ] ---> IB1, IB2 (biquad P), IB3, IB4 (biquad N), IBUF, PCAS
"""

BIQUAD = """\
                +------+              +------+
  IN ---------->|+     |      X       |+     |    OUTF
                | Gm 1 |------+------>| Gm 2 |------+-----> to the buffer
            +-->|-     |      |   +-->|-     |      |
            |   +------+   C1 =   |   +------+   C2 =
            |                 |   |                 |
            |                VSS  |                VSS
            +---------------------+-----------------+
"""

TRANSCONDUCTOR = """\
  (+, -) ---> [ attenuator 1/3 ] ---> [ attenuator 1/3 ] ---> [ main pair ] ---> out
               four unit pairs         four unit pairs         drain cascodes
"""


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), width=92) + [""]


def description():
    return heading("1. Description") + paragraph("""
        Geode-lowpass is a second-order Butterworth gm-C low-pass filter with a 100 Hz cutoff on
        SKY130. It is pseudo-differential. Two matched single-ended biquads share one bias tree
        and drive the outputs through source followers in isolated p-wells. The whole filter is
        shown below.""") + literal(TOP) + paragraph("""
        Each biquad holds two reduced-gm transconductors in unity feedback and a capacitor array
        of cap_mim_m3_1 units with C1 = 2 C2 (72 pF and 36 pF), so Q is 0.707 and the cutoff is
        Gm / (2π √(C1 C2)). One biquad is drawn below.""") + literal(BIQUAD) + paragraph("""
        A transconductor is two cascaded one-third attenuators of four unit pairs each, followed
        by a weak-inversion main pair, so its Gm is one ninth of a unit pair's. Every device is
        nfet_01v8 or pfet_01v8.""") + literal(TRANSCONDUCTOR) + paragraph("""
        Two static inputs, BW1 and BW0, select a cutoff of 25, 50, 100 or 200 Hz, and a third,
        PD, powers the filter down (section 5).""")


def pins(ports):
    if sorted(ports) != sorted(PINS):
        raise InputError(f"geode_lowpass has the ports {' '.join(ports)}, the pin table {' '.join(PINS)}")
    rows = [[f"``{port}``", *PINS[port]] for port in ports]
    return heading("2. Pins") + paragraph("The pins of the top cell ``geode_lowpass`` are listed below.") \
        + list_table(["pin", "direction", "description"], rows, [10, 12, 78])


def conditions(config, nominal, tenth):
    if not math.isclose(tenth["iref_a"] * 10, nominal["iref_a"]):
        raise InputError("the ac_tenth bench's reference is not one tenth of the ac bench's")
    levels = {name: nominal[name] for name in DEFAULT_LEVELS}
    if levels != DEFAULT_LEVELS:
        raise InputError(f"the ac bench's mode levels are {levels}, not PD low at BW = {SIGNOFF_SETTING}"
                         f" ({DEFAULT_LEVELS})")
    supplies = [corner["vdd"] for corner in config.corners]
    temperatures = [corner["temp"] for corner in config.corners]
    iref_na = nominal["iref_a"] * 1e9
    rows = [
        ["supply VDD", f"{min(supplies):.2f} to {max(supplies):.2f}", "V"],
        ["temperature", f"{min(temperatures):g} to {max(temperatures):g}", "°C"],
        ["input common mode VCM", f"{nominal['vcm_v']:.1f}", "V"],
        ["reference current IREF at 27 °C, PTAT", f"{iref_na:g}", "nA"],
        ["source resistance, each input", f"{nominal['source_ohm'] / 1e3:g}", "kOhm"],
        ["load capacitance, each output", f"{nominal['load_f'] * 1e12:g}", "pF"],
        ["bandwidth select BW1 BW0", SIGNOFF_SETTING, ""],
        ["power-down PD", "low", ""],
    ]
    return heading("3. Operating conditions") + paragraph("""
        The filter is specified under the conditions below, which are those of its
        testbenches.""") + list_table(["condition", "value", "unit"], rows, [60, 25, 15]) + paragraph(f"""
        IREF is sunk from the IREF pin to VSS and is proportional to absolute temperature
        ({iref_na:g} nA × T / 300.15 K), which keeps the Gm of the weak-inversion pairs flat over
        temperature. Every transconductor's Gm follows IREF, so the cutoff is proportional to it.
        At one tenth of IREF ({iref_na / 10:g} nA at 27 °C) the cutoff is one tenth of the
        nominal, which is how the specification's 10 Hz setting is reached. BW = {SIGNOFF_SETTING}
        is the 100 Hz setting of the bandwidth select, at which every row of section 4 is
        simulated.""")


@dataclasses.dataclass
class Recorded:
    mismatch: Record
    spreads: dict
    crossing_run: Record
    crossings: dict
    thd_run: Record
    thd_points: dict
    thd_source: str

    @property
    def records(self):
        return [self.mismatch, self.crossing_run, self.thd_run]


def read_recorded(mismatch, crossings, thd):
    record, spreads = read_mismatch(mismatch)
    crossing_run, by_figure = read_crossings(crossings)
    thd_run, points, source = read_thd_points(thd)
    return Recorded(record, spreads, crossing_run, by_figure, thd_run, points, source)


def check_recorded(recorded, config, draft):
    """Refuse recorded runs shorter than the sign-off's own, unless a draft is asked for."""
    offset = next((row for row in config.rows if row.get("figure") == "offset.offset_mv"), None)
    samples = offset.get("samples") if offset else None
    counts = {len(spread.values) for spread in recorded.spreads.values()}
    configs = {command.config for command in recorded.crossing_run.commands}
    every_crossing = {corner["name"] for path in configs for corner in read_config(path).corners}
    if draft:
        return
    if samples and counts != {samples}:
        raise InputError(f"run D (`{MISMATCH_TARGET}`) drew {', '.join(map(str, sorted(counts)))} samples,"
                         f" the sign-off's offset row {samples}")
    for (setting, figure), crossing in recorded.crossings.items():
        if set(crossing.by_corner) != every_crossing:
            raise InputError(f"run E (`{CROSSINGS_TARGET}`) covers {len(crossing.by_corner)} of the"
                             f" {len(every_crossing)} crossings of {', '.join(map(str, sorted(configs)))}"
                             f" with {figure} at BW = {setting}")
    if missing := [corner for corner in CORNERS if corner not in recorded.thd_points]:
        raise InputError(f"run F (`{THD_TARGET}`) has no run at {', '.join(missing)}")


def offset_agreement(row, recorded):
    """A sentence on the sign-off's offset sigma beside that of run D at the typical corner."""
    corner = CORNERS[0]
    spread = recorded.spreads.get(("offset.offset_mv", corner))
    if row is None or spread is None or corner not in row.by_corner:
        return ""
    ours = row.by_corner[corner]
    counts = re.findall(r"of (\d+) samples", row.label)
    if recorded.mismatch.stale:
        reason = f"other revisions of the netlists (run D ran at commit {recorded.mismatch.commit})"
    elif row.source != spread.source:
        reason = f"other netlists ({row.source} in run A, {spread.source} in run D)"
    elif counts != [str(len(spread.values))]:
        reason = f"another count of samples ({', '.join(counts) or 'unknown'} in run A, {len(spread.values)} in run D)"
    else:
        if not math.isclose(ours, spread.sigma, rel_tol=SAME_SIGMA_TOLERANCE):
            raise InputError(f"the offset sigma at {corner} is {show(ours)} mV in run A and"
                             f" {show(spread.sigma)} mV in run D, which simulate the same samples of the same"
                             f" netlists; rerun `{MISMATCH_TARGET}`")
        return f"""
            At {corner} run D draws the same {len(spread.values)} samples of the same netlists as the
            offset row of run A, and the two sigmas agree."""
    return f"The offset sigmas of runs A and D at {corner} come from {reason}, so they need not agree."


def range_bounds(rows, sweep):
    """{(row name, corner): True} for the sign-off's dynamic range where the sweep reached no 1 % THD."""
    bounds = {}
    for row in rows:
        if row.name != "dynamic_range":
            continue
        for corner, value in row.by_corner.items():
            summary = sweep.summary.get(corner)
            if summary is None or summary["amplitude_1pct_reached"]:
                continue
            if abs(value - summary["dynamic_range_db"]) > SAME_RANGE_TOLERANCE_DB:
                raise InputError(f"the dynamic range at {corner} is {show(value)} dB in run A and"
                                 f" {show(summary['dynamic_range_db'])} dB in the model sweep (run C), so"
                                 f" whether it is a bound is unknown; rerun `make model-sweep`")
            bounds[row.name, corner] = True
    return bounds


def crossing_limit(figure, setting, limits):
    """Limits of the row that judges a figure at the three corners and this setting."""
    if setting == SIGNOFF_SETTING:
        return limits.get(figure, (None, None))
    if figure in SETTING_LIMITS:
        return limits.get(SETTING_LIMITS[figure].format(setting=setting), (None, None))
    return None, None


def crossing_table(recorded, limits):
    table = []
    figures = list(dict.fromkeys(figure for _, figure in recorded.crossings))
    for setting, figure in sorted(recorded.crossings, key=lambda key: (figures.index(key[1]), key[0])):
        crossing = recorded.crossings[setting, figure]
        least = min(crossing.by_corner, key=crossing.by_corner.get)
        greatest = max(crossing.by_corner, key=crossing.by_corner.get)
        table.append([FIGURE_LABELS.get(figure, figure), setting,
                      show_limit(*crossing_limit(figure, setting, limits)),
                      show(crossing.by_corner[least]), least, show(crossing.by_corner[greatest]), greatest,
                      crossing.unit, crossing.source])
    crossings = sorted({corner for crossing in recorded.crossings.values() for corner in crossing.by_corner})
    count = f"{len(crossings)} crossing" + "s" * (len(crossings) != 1)
    others = sorted({setting for setting, _ in recorded.crossings} - {SIGNOFF_SETTING})
    again = f", and the ac benches again at BW = {' and '.join(others)}" if others else ""
    return paragraph(f"""
        Outside the sign-off run, the filter's ac benches and the transconductor's block bench
        were also run at {count} of the process, supply, temperature and passive ranges at BW =
        {SIGNOFF_SETTING}{again} (run E). The least and greatest figures are listed below with
        the crossing of each, beside the limit of the row that judges the same figure at the
        three corners and the same setting.""") \
        + list_table(["figure", "BW", "limit", "least", "at", "greatest", "at", "unit", "source"],
                     table, [16, 5, 10, 8, 14, 8, 14, 6, 19])


def outside_share(value, sigma, minimum, maximum):
    """Share of parts outside the limits for a normal spread about value."""
    share = 0.0
    if minimum is not None:
        share += 0.5 * math.erfc((value - minimum) / sigma / math.sqrt(2))
    if maximum is not None:
        share += 0.5 * math.erfc((maximum - value) / sigma / math.sqrt(2))
    return share


def yield_rows(recorded, limits):
    """[(figure, setting, limits, crossing, value, sigma, distance in sigmas, share outside)] of each
    cutoff row at its worst crossing, with the relative sigma of run D at the typical corner."""
    rows = []
    for (setting, figure), crossing in recorded.crossings.items():
        minimum, maximum = crossing_limit(figure, setting, limits)
        spread = recorded.spreads.get((figure, CORNERS[0]))
        if (minimum is None and maximum is None) or spread is None:
            continue
        relative = spread.sigma / spread.mean
        if relative <= 0:
            raise InputError(f"run D gives {figure} no spread at {CORNERS[0]}")

        def distance(corner):
            value = crossing.by_corner[corner]
            return min(abs(value - bound) for bound in (minimum, maximum) if bound is not None) / (relative * value)

        corner = min(crossing.by_corner, key=distance)
        value = crossing.by_corner[corner]
        sigma = relative * value
        inside = (minimum is None or value >= minimum) and (maximum is None or value <= maximum)
        rows.append((figure, setting, (minimum, maximum), corner, value, sigma,
                     distance(corner) * (1 if inside else -1), outside_share(value, sigma, minimum, maximum)))
    return rows


def yield_table(recorded, limits):
    rows = yield_rows(recorded, limits)
    if not rows:
        raise InputError("no recorded cutoff has both a crossing run and a mismatch spread")
    table = [[FIGURE_LABELS.get(figure, figure), setting, show_limit(*bounds), corner, show(value), show(sigma, 3),
              f"{distance:.2f}", f"{100 * share:.2g}"]
             for figure, setting, bounds, corner, value, sigma, distance, share in rows]
    return paragraph(f"""
        The mismatch yield of each cutoff row is estimated below at its worst crossing, the one
        nearest a limit in sigmas. The sigma is the relative spread of the same figure over the
        {len(next(iter(recorded.spreads.values())).values)} samples of run D at {CORNERS[0]},
        applied to the crossing's cutoff. That the relative spread holds at every crossing and
        setting is an assumption, because run D draws its samples at {CORNERS[0]} and BW =
        {SIGNOFF_SETTING} alone. The share outside is that of a normal spread, both tails
        counted.""") \
        + list_table(["figure", "BW", "limit", "worst crossing", "cutoff (Hz)", "sigma (Hz)", "distance (sigma)",
                      "outside (%)"], table, [18, 5, 10, 17, 10, 10, 14, 16])


def electrical(rows, runs, config, commit, date, changed, corners, recorded, bounds, limits):
    titles = [corner_title(corner, config) for corner in corners]
    lines = heading("4. Electrical characteristics") + paragraph("""
        The figures below were simulated at the three corners of the specification, at BW =
        10 with PD low. A filter row simulates the transconductors, capacitor arrays, output
        buffer and bias tree as their extracted layouts (capacitance only), with the p-well
        junctions of the output followers, which the extraction does not give, beside them. A
        block row simulates that drawn block alone, extracted. A model row comes from the
        Python model, fed by block simulations at the same corner. A stretch row gates nothing,
        and a project row is the project's own beside those of the specification. A row
        measured at fewer corners leaves the others empty. The rows of the other bandwidth
        settings, power-down and the bias tree's matching are listed in section 5.""")
    table = []
    for row in rows:
        if row.bench in MODE_BENCHES:
            continue
        label = row.label + " (stretch)" * row.stretch + " (project row)" * (not row.locked)
        digits = DIGITS.get(row.name, 4)
        figures = [("at least " if bounds.get((row.name, corner)) else "") + show(row.by_corner.get(corner), digits)
                   for corner in corners]
        table.append([label, show_limit(row.minimum, row.maximum), *figures,
                      row.unit, status_text(row), row.source or "none", row.run])
    lines += list_table(["row", "limit", *titles, "unit", "status", "source", "run"], table,
                        [22, 10, 9, 9, 9, 7, 9, 16, 5])
    if bounds:
        lines += paragraph("""
            A figure marked "at least" is a bound. At that corner the model's THD stays below 1 %
            up to the largest amplitude that the model characterises (run C), so the dynamic
            range is taken at that amplitude.""")

    lines += paragraph(f"""
        The runs named in the tables are listed below. The datasheet was generated by
        ``python3 -m geode.datasheet`` on {date} from commit ``{commit}``.""")
    result = {record.key: f"recorded at commit {record.commit}" for record in recorded.records}
    lines += list_table(["run", "command", "result"],
                        [[run.key, f"``{run.command}``", result.get(run.key, run.verdict)] for run in runs],
                        [6, 64, 30])
    if changed:
        shown = ", ".join(sorted(changed)[:8]) + ", ..." * (len(changed) > 8)
        lines += paragraph(f"The tree was dirty when the datasheet was generated ({len(changed)} changed files:"
                           f" {shown}).")
    for run in runs:
        if run.stale:
            shown = ", ".join(run.stale[:8]) + ", ..." * (len(run.stale) > 8)
            lines += paragraph(f"The inputs of run {run.key} differ from the tree in {len(run.stale)} files ({shown}).")
    for record in recorded.records:
        if record.stale:
            lines += paragraph(f"Run {record.key} may have simulated other inputs than this tree: "
                               + "; ".join(record.stale) + ".")
    lines += paragraph("Runs D to F were made from the project root by the commands below.")
    lines += literal("\n".join(command.text for record in recorded.records for command in record.commands))

    open_rows = [row for row in rows if row.state not in ("met", "measured") or row.pending]
    if open_rows:
        lines += paragraph("""
            The rows below are unmet, not measured or pending, each with the reason given by the
            pending list.""")
        lines += list_table(["row", "status", "reason"],
                            [[row.label, status_text(row), row.pending or "not on the pending list"]
                             for row in open_rows], [30, 20, 50])

    lines += crossing_table(recorded, limits)
    lines += yield_table(recorded, limits)
    lines += paragraph("The conditions of each row are given below.")
    return lines + list_table(["row", "conditions"],
                              [[row.label, ", ".join(filter(None, (row.about, CONDITIONS.get(row.name))))]
                               for row in rows], [30, 70])


def model_table(sweep, measured, corners, titles, recorded):
    def per_corner(key):
        return [show(sweep.summary[corner][key]) for corner in corners]

    def bounded(key, word):
        cells = []
        for corner in corners:
            summary = sweep.summary[corner]
            cells.append(("" if summary["amplitude_1pct_reached"] else word) + show(summary[key]))
        return cells

    def transistors(name, label):
        row = measured.get(name)
        if row is None or not row.by_corner:
            return []
        figures = [show(row.by_corner.get(corner)) for corner in corners]
        count = ", ".join(re.findall(r"of (\d+) samples", row.label))
        return [[label.format(count=count), f"{row.source}, run {row.run}", *figures, row.unit]]

    def spreads(figure, statistic):
        found = {corner: spread for (name, corner), spread in recorded.spreads.items() if name == figure}
        if not found:
            return []
        counts = {len(spread.values) for spread in found.values()}
        sources = {spread.source for spread in found.values()}
        if len(counts) != 1 or len(sources) != 1:
            raise InputError(f"run D gives {figure} from unlike runs ({counts}, {sources})")
        spread = next(iter(found.values()))
        label = f"{FIGURE_LABELS[figure]} {statistic}, {counts.pop()} samples"
        cells = [show(getattr(found[corner], statistic)) if corner in found else "" for corner in corners]
        return [[label, f"{sources.pop()}, run D", *cells, spread.unit]]

    model = "model, run C"
    rows = [
        ["cutoff", model, *per_corner("cutoff_hz"), "Hz"],
        *transistors("cutoff", "cutoff"),
        ["THD at 0.4 V peak differential, 25 Hz", model, *per_corner("thd_pct_0v4"), "%"],
        *transistors("thd", "THD at 0.4 V peak differential, 25 Hz"),
        ["amplitude at 1 % THD, 25 Hz", model, *bounded("amplitude_1pct_v", "above "), "V peak differential"],
        ["input-referred noise, 0.1 Hz to 1 kHz", model, *per_corner("noise_uvrms"), "uVrms"],
        *transistors("noise", "input-referred noise, 0.1 Hz to 1 kHz"),
        ["dynamic range", model, *bounded("dynamic_range_db", "at least "), "dB"],
        [f"cutoff mean, {sweep.runs} runs", model, *per_corner("mc_cutoff_mean_hz"), "Hz"],
        *spreads("ac.cutoff_hz", "mean"),
        [f"cutoff sigma, {sweep.runs} runs", model, *per_corner("mc_cutoff_sigma_hz"), "Hz"],
        ["cutoff sigma, analytic", model, *per_corner("analytic_cutoff_sigma_hz"), "Hz"],
        *spreads("ac.cutoff_hz", "sigma"),
        *spreads("ac_tenth.cutoff_hz", "mean"),
        *spreads("ac_tenth.cutoff_hz", "sigma"),
        [f"offset sigma, {sweep.runs} runs", model, *per_corner("mc_offset_sigma_mv"), "mV"],
        ["offset sigma, analytic", model, *per_corner("analytic_offset_sigma_mv"), "mV"],
        *transistors("offset", "offset sigma, {count} samples"),
        *spreads("offset.offset_mv", "sigma"),
    ]
    return list_table(["figure", "source", *titles, "unit"], rows, [28, 24, 10, 10, 10, 18])


# ----------------------------------------------------------------------------
# Bandwidth settings and power-down
# ----------------------------------------------------------------------------

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def bench_prints(folder, bench, corner, names):
    """{name: value} of figures that one run of a bench printed in its run.log, each exactly once."""
    path = Path(folder) / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2])
    values = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise InputError(f"{path} prints {name} {len(texts)} times, expected once")
        values[name] = number(texts[0], f"{path} {name}")
    return values


@dataclasses.dataclass
class Modes:
    """What the modes and power-down benches of run A printed beside their rows, {corner: ...}."""
    prints: dict
    outputs: dict


def read_modes(folder, rows, corners):
    """The unjudged figures of the modes and power-down benches at every corner where their rows ran,
    each cutoff checked against its row."""
    by_name = {row.name: row for row in rows}
    if missing := [name for _, _, name in SETTINGS if name not in by_name]:
        raise InputError(f"run A has no row {', '.join(missing)}")
    names = [pattern.format(setting=setting) for setting, _, _ in SETTINGS for pattern in MODE_PRINTS]

    def ran(bench, corner):
        return any(corner in row.by_corner for row in rows if row.bench == bench)

    prints, outputs = {}, {}
    for corner in corners:
        if ran("modes", corner):
            prints[corner] = bench_prints(folder, "modes", corner, names)
            for setting, _, name in SETTINGS:
                printed = prints[corner][f"cutoff_bw{setting}_hz"]
                judged = by_name[name].by_corner.get(corner)
                if judged is not None and not math.isclose(printed, judged, rel_tol=SAME_CUTOFF_TOLERANCE):
                    raise InputError(f"the modes bench of run A prints a cutoff of {show(printed)} Hz at BW ="
                                     f" {setting} at {corner}, and row {name} gives {show(judged)} Hz")
        if ran("powerdown", corner):
            outputs[corner] = bench_prints(folder, "powerdown", corner, [POWERDOWN_PRINT])[POWERDOWN_PRINT]
    return Modes(prints, outputs)


def modes_section(rows, modes, corners, titles):
    by_name = {row.name: row for row in rows}

    def printed(pattern, setting):
        return [show(modes.prints[corner][pattern.format(setting=setting)]) if corner in modes.prints else ""
                for corner in corners]

    cutoffs, draws = [], []
    for setting, share, name in SETTINGS:
        row = by_name[name]
        cutoffs.append([setting, show(NOMINAL_CUTOFF_HZ * share), show_limit(row.minimum, row.maximum),
                        *[show(row.by_corner.get(corner)) for corner in corners], status_text(row), row.run])
        draws.append([setting, *printed(MODE_PRINTS[1], setting), *printed(MODE_PRINTS[2], setting)])

    supply = by_name.get("supply_current")
    limit = f"The {show(supply.maximum)} uA limit" if supply and supply.maximum is not None else "The limit"
    typical = corners[0]
    top = SETTINGS[-1][0]
    highest = ""
    if typical in modes.prints:
        highest = f"""At BW = {top} the filter draws
            {show(modes.prints[typical][MODE_PRINTS[1].format(setting=top)])} uA at {typical}."""
    source = by_name[SETTINGS[0][2]].source or "no run"

    # the output level goes beside the power-down current rows
    listed = [row for row in rows if row.bench in MODE_BENCHES[1:]]
    others = [[row.label, show_limit(row.minimum, row.maximum),
               *[show(row.by_corner.get(corner)) for corner in corners], row.unit, status_text(row), row.run]
              for row in listed]
    after = max((count for count, row in enumerate(listed) if row.figure == POWERDOWN_CURRENT), default=-1) + 1
    others.insert(after, ["output level in power-down", show_limit(None, None),
                          *[show(modes.outputs.get(corner)) for corner in corners], "mV", "measured, no row", "A"])

    return heading("5. Bandwidth settings and power-down") + paragraph(f"""
        BW1 and BW0 select the cutoff. The bias tree scales every current of the filter but that
        of its own reference leg to 1/4, 1/2, 1 or 2 times IREF, so the Gm of every
        transconductor and the cutoff scale in the same ratio. BW = {SIGNOFF_SETTING} is the
        setting of the specification. The cutoff at each setting, at the nominal reference
        current, is listed below with the row of run A that judges it.""") \
        + list_table(["BW", "nominal cutoff (Hz)", "limit (Hz)", *titles, "status", "run"], cutoffs,
                     [6, 12, 12, 14, 14, 14, 18, 10]) + paragraph(f"""
        The supply current and the input-referred noise at each setting are listed below, as the
        modes bench of run A ({source}) prints them. The current is taken from an operating point
        and the noise is integrated from 0.1 Hz to 1 kHz and divided by the gain at 1 Hz. {limit}
        of the supply current row is that of the 100 Hz setting (BW = {SIGNOFF_SETTING}), and no
        row judges the current at the other settings. {highest}""") \
        + list_table(["BW", *[f"supply current, {title} (uA)" for title in titles],
                      *[f"noise, {title} (uVrms)" for title in titles]], draws,
                     [6, 15, 15, 15, 15, 15, 15]) + paragraph("""
        The rows of power-down, of a change of setting and of the bias tree's matching are listed
        below with their status in run A. The output level in power-down, which the power-down
        bench prints and no row judges, is the larger of the two outputs over the last 2 ms of
        power-down.""") \
        + list_table(["figure", "limit", *titles, "unit", "status", "run"], others,
                     [28, 10, 10, 10, 10, 7, 15, 6])


def model_thd_at(sweep, corner, amplitude):
    """The model's THD at an amplitude inside its sweep, None beyond it."""
    amplitudes, distortion = sweep.thd[corner]
    if amplitude < amplitudes[0] - 1e-9 or amplitude > amplitudes[-1] + 1e-9:
        return None
    return float(np.interp(amplitude, amplitudes, distortion))


def thd_table(sweep, recorded, corners, titles):
    amplitudes = sorted({float(a) for corner in corners if corner in recorded.thd_points
                         for a in recorded.thd_points[corner][0]})
    rows = []
    for amplitude in amplitudes:
        cells = []
        for corner in corners:
            measured = dict(zip(*recorded.thd_points.get(corner, ([], []))))
            cells += [show(measured.get(amplitude)), show(model_thd_at(sweep, corner, amplitude))]
        rows.append([show(amplitude), *cells])
    header = ["amplitude (V)"] + [f"{title}, {kind}" for title in titles for kind in ("run F", "model")]
    return list_table(header, rows, [10, 15, 15, 15, 15, 15, 15])


def curves(sweep, measured, plot_paths, out, corners, config, recorded):
    titles = [corner_title(corner, config) for corner in corners]
    worst_corner = min(corners, key=lambda corner: sweep.summary[corner]["dynamic_range_db"])
    worst_range = show(sweep.summary[worst_corner]["dynamic_range_db"])
    if not sweep.summary[worst_corner]["amplitude_1pct_reached"]:
        worst_range = f"at least {worst_range}"
    response, noise = (measured[name].source or "no run" for name in ("cutoff", "noise"))
    agreement = offset_agreement(measured.get("offset"), recorded)
    return heading("6. Typical curves") + paragraph(f"""
        The differential response at the three corners is plotted below at the nominal IREF
        (solid) and at one tenth of it (dashed). The curves are written by the ac and ac_tenth
        benches of run A ({response}).""") \
        + image(plot_paths["response"], out) + paragraph(f"""
        The differential output noise density written by the noise bench of run A ({noise}) is
        plotted below. The input-referred noise row integrates it from 0.1 Hz to 1 kHz and
        divides by the gain at 1 Hz.""") \
        + image(plot_paths["noise"], out) + paragraph(f"""
        THD against the peak differential input amplitude at 25 Hz is plotted below. The lines
        are the model (run C), and the points are the transistor-level thd bench of run F
        ({recorded.thd_source}). The dotted lines mark the 1 % limit and the 0.4 V rated
        amplitude.""") \
        + image(plot_paths["thd"], out) \
        + paragraph("The points of run F are listed below beside the model's THD at the same amplitude, in %.") \
        + thd_table(sweep, recorded, corners, titles) + paragraph(f"""
        The histograms below are the model's {sweep.runs}-run Monte Carlo of the cutoff and the
        differential output offset at each corner, with a fixed seed (run C).""") \
        + image(plot_paths["monte_carlo"], out) + paragraph(f"""
        The model's figures are listed below beside the transistor-level runs. The dynamic
        range is the 1 % THD amplitude in rms against the integrated input-referred noise,
        {worst_range} dB at the worst corner. An amplitude marked "above" did not reach 1 % THD
        within the input range that the model characterises, so the dynamic range at that
        corner is a bound. {agreement}""") \
        + model_table(sweep, measured, corners, titles, recorded) \
        + paragraph("Run C, the model sweep, was made by the commands below.") + literal(sweep.command)


LAYOUT_TEXT = {
    "transconductor": """
        One complete reduced-gm transconductor is drawn, with its two attenuators and main pair.
        The input pairs are placed in common centroid, and the damping capacitors are drawn over
        the cells.""",
    "cap_array": """
        The capacitor array holds one side's 16 C1 and 8 C2 units of cap_mim_m3_1, interleaved so
        that the centroids of C1 and C2 coincide, inside a ring of narrow MIM strips with both
        plates on VSS. The top plates are reached on met4 and the bottom plates are on VSS.""",
    "output_buffer": """
        The output buffer holds the two followers, each in its own p-well isolated by deep n-well
        on VDD, with its body on its source. The sink mirror is placed in common centroid, and
        the power-down switches sit beside the devices that they switch.""",
    "bias_tree": """
        The bias tree holds its 76 matched pfet_01v8 units in one common-centroid array of four
        columns, with a dummy strip at each end of every column, so that the centroid of every
        leg lies at the centre of the array. The cascodes, the bandwidth switches and the
        power-down devices are placed below it.""",
    "geode_lowpass": """
        The macro places the four cores, the two capacitor arrays, the bias tree and the output
        buffer by reference. The two sides are mirror images about the vertical centre line,
        with the bias tree on that line between the cores and the buffer between the arrays.
        Each core and the tree sit in a p+ ring on VSS. The inputs, IREF, PD, BW1 and BW0 are
        pinned on the bottom edge, and the outputs on the top edge.""",
}


def layout(blocks, macro, cutoffs, out):
    lines = heading("7. Layout") + paragraph("""
        Every block is drawn, and the filter is one macro. Each picture below is rendered from
        its GDS, and each size is the bounding box of its top cell.""")
    for block in blocks:
        lines += paragraph(LAYOUT_TEXT[block.cell]) + image(block.picture, out, "70%") + paragraph(f"""
            The {block.label} measures {block.width_um:.1f} um by {block.height_um:.1f} um.""")
    lines += paragraph(LAYOUT_TEXT[macro.cell]) + image(macro.picture, out, "90%") + paragraph(f"""
        The macro measures {macro.width_um:.1f} um by {macro.height_um:.1f} um. Its LEF, written from
        the GDS by Magic (``make lef``), gives the pins on their metal and covers the rest with
        obstructions.""")
    if cutoffs:
        lines += paragraph(f"""
            The cutoff of the whole extracted macro (run {macro.key}) is listed below beside the
            filter's cutoff row of run A, which simulates the extracted leaves without the wiring
            between them.""") + list_table(
            ["corner", "macro (Hz)", "leaves (Hz)", "difference (%)"],
            [[corner, show(whole), show(leaves), f"{100 * (whole / leaves - 1):+.3f}"]
             for corner, (whole, leaves) in cutoffs.items()], [30, 20, 20, 30])
    return lines


def area_section(blocks, macro):
    rows = [[block.label, f"{block.copies} × {block.area_um2:,.0f}", f"{block.copies * block.area_um2:,.0f}",
             f"``{block.cell}.area_um2`` of run {block.key}"] for block in blocks]
    total = sum(block.copies * block.area_um2 for block in blocks)
    rows.append(["blocks", "", f"{total:,.0f}", "sum of the blocks"])
    rows.append([macro.label, "", f"{macro.area_um2:,.0f}", f"``{macro.cell}.area_um2`` of run {macro.key}"])
    return heading("8. Area") + paragraph("""
        The area of each block and of the macro is the one that the LVS of its sign-off run
        reports, with as many copies of each block as the filter holds. The areas are listed
        below in um².""") \
        + list_table(["block", "basis", "area (um²)", "figure"], rows, [25, 25, 15, 35]) + paragraph(f"""
        The blocks add up to {total / 1e6:.3f} mm², and the macro with its rings, straps and pins
        takes {macro.area_um2 / 1e6:.3f} mm², against an aim of {MACRO_AIM_MM2:.2f} mm².""")


def document(parts, draft):
    header = [
        ".. This file is generated by geode/datasheet.py (`make datasheet`) from the sign-off",
        "   and model runs that it names. Edit the generator, never this file.",
        "",
    ]
    title = ["=" * 32, "Geode-lowpass datasheet", "=" * 32, ""]
    note = [".. note::", "",
            "   Draft. The filter's figures come from ``signoff sim``, which is not a sign-off run.",
            ""] if draft else []
    return "\n".join(header + title + note + [line for part in parts for line in part]).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def arguments_parser():
    parser = argparse.ArgumentParser(prog="python3 -m geode.datasheet", description="Write the filter's datasheet.")
    parser.add_argument("--signoff", type=Path, default=Path("runs/signoff/geode_lowpass"))
    parser.add_argument("--blocks", type=Path, default=Path("runs/signoff"),
                        help="folder of the drawn blocks' sign-off runs, one named after each cell")
    parser.add_argument("--curves", type=Path, default=Path("build/signoff/geode_lowpass"),
                        help="the filter's sign-off run with its curves, which runs/ does not keep")
    parser.add_argument("--config", type=Path, default=Path("signoff/geode_lowpass.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--model", type=Path, default=Path("runs/model-sweep"))
    parser.add_argument("--mismatch", type=Path, default=Path("runs/mismatch"))
    parser.add_argument("--crossings", type=Path, default=Path("runs/crossings"))
    parser.add_argument("--thd-amplitude", type=Path, default=Path("runs/thd-amplitude"))
    parser.add_argument("--pictures", type=Path, default=Path("doc"), help="folder of the blocks' pictures")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the blocks' GDS")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.rst"))
    parser.add_argument("--plots", type=Path, default=None, help="default: plots/ beside --out")
    parser.add_argument("--allow-dirty", action="store_true", help="generate from a changed tree, and say so")
    parser.add_argument("--draft", action="store_true",
                        help="take `signoff sim` folders, which are no sign-off, and shortened recorded runs")
    return parser


def generate(args):
    plots_folder = args.plots or args.out.parent / "plots"
    commit, changed = tree_state([args.out, plots_folder])
    if changed and not args.allow_dirty:
        raise InputError(f"the tree has {len(changed)} changed files ({', '.join(changed[:5])}); "
                         "commit them, or give --allow-dirty")

    # inputs, every one read before anything is written
    sweep = read_sweep(args.model)
    sweep.record.stale = stale_inputs(sweep.record)
    if sweep.record.stale and not args.allow_dirty:
        raise InputError(f"run C (`{MODEL_SWEEP_TARGET}`) may have modelled other inputs than this tree: "
                         f"{'; '.join(sweep.record.stale)}; rerun `{MODEL_SWEEP_TARGET}`")
    config, filter_run, rows = read_signoff("A", args.signoff, args.config, args.pending, args.draft)
    block_runs, block_rows, block_limits, blocks = [], [], [], []

    def drawn(key, cell, label, copies, config_name):
        folder = args.blocks / config_name
        block_config, run, found = read_signoff(key, folder, Path("signoff") / f"{config_name}.toml", args.pending,
                                                args.draft)
        block_runs.append(run)
        block_rows.extend(found)
        block_limits.extend(block_config.rows)
        picture = args.pictures / f"{cell}.png"
        if not picture.is_file():
            raise InputError(f"{picture} is missing (made by `make picture`)")
        return found, Block(key, cell, label, copies, *cell_box(args.gds / f"{cell}.gds", cell),
                            signoff_area(folder, cell), picture)

    for key, cell, label, copies in DRAWN:
        blocks.append(drawn(key, cell, label, copies, cell)[1])
    macro_rows, macro = drawn(MACRO_KEY, MACRO_CELL, "macro", 1, MACRO_CONFIG)
    leaves = next((row for row in rows if row.name == "cutoff"), None)
    whole = next((row for row in macro_rows if row.figure == "macro.cutoff_hz"), None)
    cutoffs = {corner: (whole.by_corner[corner], leaves.by_corner[corner])
               for corner in CORNERS if leaves and whole and corner in whole.by_corner and corner in leaves.by_corner}
    stale = [run for run in (filter_run, *block_runs) if run.stale]
    if stale and not args.allow_dirty:
        raise InputError(f"the inputs of run {stale[0].key} differ from the tree: {', '.join(stale[0].stale[:5])};"
                         f" rerun `{stale[0].command}`")
    recorded = read_recorded(args.mismatch, args.crossings, args.thd_amplitude)
    for record in recorded.records:
        record.stale = stale_inputs(record)
        if record.stale and not args.allow_dirty:
            raise InputError(f"run {record.key} (`{record.target}`) may have simulated other inputs than this"
                             f" tree: {'; '.join(record.stale)}; rerun `{record.target}`")
    check_recorded(recorded, config, args.draft)
    bounds = range_bounds(rows + block_rows, sweep)
    limits = {entry["figure"]: (entry.get("min"), entry.get("max"))
              for entry in config.rows + block_limits if "figure" in entry}
    curves_run = read_run("A", args.curves, config, args.draft)
    if curves_run.verdict != filter_run.verdict or curves_run.stale != filter_run.stale or \
            (args.curves / "spec" / "values.csv").read_text() != (args.signoff / "spec" / "values.csv").read_text():
        raise InputError(f"{args.curves} is not the run that {args.signoff} keeps; rerun `{filter_run.command}`"
                         " and `make keep`")
    nominal = bench_curves(args.curves, "ac", "response.txt", ("frequency", "response"), CORNERS)
    tenth = bench_curves(args.curves, "ac_tenth", "response.txt", ("frequency", "response"), CORNERS)
    densities = bench_curves(args.curves, "noise", "noise_density.txt", ("frequency", "onoise_spectrum"), CORNERS)
    modes = read_modes(args.signoff, rows, CORNERS)
    ports = top_ports(ROOT / "ip" / "geode_lowpass.spice", "geode_lowpass")
    bench_nominal, bench_tenth = fixture(ROOT / "benches" / "ac.sp"), fixture(ROOT / "benches" / "ac_tenth.sp")

    # plots
    paths = {name: plots_folder / file for name, file in PLOTS.items()}
    plots.response(nominal, tenth, paths["response"])
    plots.noise(densities, paths["noise"])
    plots.thd(sweep.thd, paths["thd"], recorded.thd_points)
    plots.monte_carlo(sweep.monte_carlo, paths["monte_carlo"])

    # text
    runs = [filter_run, block_runs[0],
            Run("C", MODEL_SWEEP_TARGET, f"sweep of the model, recorded at commit {sweep.record.commit}"
                + "".join(f"; {reason}" for reason in sweep.record.stale), [])]
    runs += [Run(record.key, record.target, "", []) for record in recorded.records] + block_runs[1:]
    date = datetime.date.today().isoformat()
    parts = [
        description(),
        pins(ports),
        conditions(config, bench_nominal, bench_tenth),
        electrical(rows + block_rows, runs, config, commit, date, changed, CORNERS, recorded, bounds, limits),
        modes_section(rows, modes, CORNERS, [corner_title(corner, config) for corner in CORNERS]),
        curves(sweep, {row.name: row for row in rows}, paths, args.out, CORNERS, config, recorded),
        layout(blocks, macro, cutoffs, args.out),
        area_section(blocks, macro),
    ]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(document(parts, args.draft))


def main(arguments=None):
    args = arguments_parser().parse_args(arguments)
    try:
        generate(args)
    except (InputError, OSError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
