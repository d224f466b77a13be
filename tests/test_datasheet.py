# ============================================================================
# test_datasheet.py   Known answers for the datasheet generator's inputs
# ============================================================================

import csv
import io
import json
import math
import re
import shutil
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from geode import datasheet

CORNERS = datasheet.CORNERS
ROOT    = datasheet.ROOT

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


# ----------------------------------------------------------------------------
# Written inputs
# ----------------------------------------------------------------------------

def write_table(folder, lines):
    path = folder / "table.md"
    path.write_text(TABLE_HEAD + "".join(line + "\n" for line in lines))
    return path


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def write_sweep(folder):
    """A small model sweep in the layout that `make model-sweep` writes, with made-up figures."""
    folder = Path(folder)
    generator = np.random.default_rng(7)
    for count, corner in enumerate(CORNERS):
        (folder / corner).mkdir(parents=True, exist_ok=True)
        amplitude = np.linspace(0.05, 1.2, 24)
        distortion = 0.1 * (1 + count) * (amplitude / 0.4) ** 2
        lines = ["amplitude_v,thd_pct"] + [f"{a:.6g},{t:.6g}" for a, t in zip(amplitude, distortion)]
        (folder / corner / "thd_sweep.csv").write_text("\n".join(lines) + "\n")
        cutoff = 98.0 + 10 * (count == 2) - 10 * (count == 1) + 1.8 * generator.standard_normal(100)
        offset = 8.3 * generator.standard_normal(100)
        lines = ["run,cutoff_hz,offset_mv"]
        lines += [f"{run},{c:.6g},{o:.6g}" for run, (c, o) in enumerate(zip(cutoff, offset))]
        (folder / corner / "monte_carlo.csv").write_text("\n".join(lines) + "\n")
        summary = {
            "cutoff_hz": float(cutoff.mean()), "gain_1hz_db": -0.08, "noise_uvrms": 150.0 + 10 * count,
            "noise_shares": {"first": 0.6, "second": 0.3, "buffer": 0.1}, "thd_pct_0v4": 0.1 * (1 + count),
            "amplitude_1pct_v": 1.2 if count == 0 else 1.26 / math.sqrt(1 + count),
            "amplitude_1pct_reached": count != 0, "dynamic_range_db": 70.0 - count,
            "mc_cutoff_mean_hz": float(cutoff.mean()), "mc_cutoff_sigma_hz": float(cutoff.std(ddof=1)),
            "mc_offset_sigma_mv": float(offset.std(ddof=1)), "analytic_cutoff_sigma_hz": 1.8,
            "analytic_offset_sigma_mv": 8.3, "gm_ns": 31.5,
        }
        (folder / corner / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    (folder / "command.txt").write_text("python3 -m geode.sweep --runs RUNS --out SWEEP\n")
    head = datasheet.git("rev-parse", "--short=7", "HEAD").strip()
    (folder / "run.txt").write_text(
        f"commit {head}\nfolder build/model-sweep\ninputs geode/model.py\nchanged 0\n"
        "run signoff sim signoff/geode_lowpass.toml model --corner tt_27c_1v80 -j 3 --out build/model-sweep/model\n"
        "complete\n")
    return folder


def small_config(tmp_path):
    rows = [
        {"name": "cutoff", "figure": "ac.cutoff_hz", "min": 80.0, "max": 120.0, "unit": "Hz",
         "about": "-3 dB cutoff | nominal", "locked": True},
        {"name": "thd", "figure": "thd.thd_pct", "max": 1.0, "unit": "%", "about": "THD", "locked": True},
        {"name": "dynamic_range", "figure": "model.dynamic_range_db", "min": 64.0, "unit": "dB",
         "stretch": True, "about": "dynamic range", "locked": True},
    ]
    corners = [{"name": name, "process": name[:2], "vdd": 1.8, "temp": 27} for name in CORNERS]
    benches = {"ac": {"name": "ac"}, "thd": {"name": "thd"}, "model": {"name": "model", "command": "x"}}
    return datasheet.Config(Path("small.toml"), "small", rows, corners, benches)


SMALL_TABLE = [
    r"| -3 dB cutoff \| nominal | at least 80, at most 120 | 87.16 | Hz | ss_0c_1v62 | 87.16 | 111.13 "
    r"| met on the schematic |",
    "| THD | at most 1 | 0.031606 | % | ss_0c_1v62 | 0.0055789 | 0.031606 | met on the schematic |",
    "| dynamic range | at least 64 |  | dB |  |  |  | not measured (stretch) |",
]
SMALL_VALUES = [
    "cutoff,tt_27c_1v80,97.90558,Hz,schematic",
    "cutoff,ss_0c_1v62,87.16046,Hz,schematic",
    "cutoff,ff_70c_1v98,111.1303,Hz,schematic",
    "thd,tt_27c_1v80,0.0174357,%,schematic",
    "thd,ss_0c_1v62,0.0316057,%,schematic",
    "thd,ff_70c_1v98,0.0055789,%,schematic",
]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_rows_and_limits(tmp_path):
    rows = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    assert [row.about for row in rows] == ["-3 dB cutoff | nominal", "THD", "dynamic range"]
    assert (rows[0].minimum, rows[0].maximum, rows[0].worst) == (80.0, 120.0, 87.16)
    assert (rows[1].minimum, rows[1].maximum) == (None, 1.0)
    assert rows[0].state == "met" and not rows[0].stretch
    assert rows[2].state == "not measured" and rows[2].stretch and rows[2].worst is None


def test_values_in_file_order(tmp_path):
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES))
    assert list(values) == ["cutoff", "thd"]
    assert [value.corner for value in values["cutoff"]] == list(CORNERS)
    assert values["thd"][2].value == pytest.approx(0.0055789)


def test_statistic_is_read_from_the_place(tmp_path):
    line = 'offset,"tt_27c_1v80, sigma of 30 samples",7.06,mV,schematic'
    values = datasheet.read_values(write_values(tmp_path, [line]))
    assert values["offset"][0].corner == "tt_27c_1v80"
    assert values["offset"][0].statistic == "sigma of 30 samples"


@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([87.2, 111.1], 80, 120, 87.2),       # 7.2 Hz inside the bottom against 8.9 Hz inside the top
    ([111.1, 87.2], 80, 120, 87.2),
    ([85.0, 116.0], 80, 120, 116.0),
    ([116.0, 85.0], 80, 120, 116.0),
    ([0.03, 0.005], None, 1, 0.03),
    ([0.005, 0.03], None, 1, 0.03),
    ([66.0, 63.0], 64, None, 63.0),
    ([63.0, 66.0], 64, None, 63.0),
])
def test_worst_in_both_orders(values, minimum, maximum, expected):
    assert datasheet.worst(values, minimum, maximum) == expected


def test_join_gives_each_corner_and_checks_the_worst(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES))
    rows = datasheet.join_rows(small_config(tmp_path), table, values)
    cutoff, thd, dynamic = rows
    assert cutoff.by_corner == pytest.approx({"tt_27c_1v80": 97.90558, "ss_0c_1v62": 87.16046, "ff_70c_1v98": 111.1303})
    assert cutoff.worst == pytest.approx(87.16046)
    assert thd.worst == pytest.approx(0.0316057)
    assert dynamic.state == "not measured" and dynamic.stretch and not dynamic.by_corner
    assert datasheet.status_text(dynamic) == "unmet, not measured"


def test_samples_give_the_worst_of_each_corner(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, [
        r"| -3 dB cutoff \| nominal | at least 80, at most 120 | 118 | Hz | ff_70c_1v98 sample 2 | 82 | 118 | met |",
        "| THD | at most 1 | 0.5 | % | tt_27c_1v80 | 0.5 | 0.5 | met |",
        "| dynamic range | at least 64 | 63 | dB | ss_0c_1v62 | 63 | 70 | missed (stretch) |",
    ]))
    values = datasheet.read_values(write_values(tmp_path, [
        "cutoff,tt_27c_1v80 sample 1,100,Hz,schematic",
        "cutoff,tt_27c_1v80 sample 2,83,Hz,schematic",
        "cutoff,ff_70c_1v98 sample 1,118,Hz,schematic",
        "cutoff,ff_70c_1v98 sample 2,82,Hz,schematic",
        "thd,tt_27c_1v80,0.5,%,schematic",
        "dynamic_range,tt_27c_1v80,70,dB,configured",
        "dynamic_range,ss_0c_1v62,63,dB,configured",
    ]))
    cutoff, _, dynamic = datasheet.join_rows(small_config(tmp_path), table, values)
    assert cutoff.by_corner == {"tt_27c_1v80": 83.0, "ff_70c_1v98": 118.0}
    assert cutoff.worst == 118.0
    assert dynamic.worst == 63.0 and datasheet.status_text(dynamic) == "unmet"


def test_cell_sources_of_a_run():
    text = "* The cells of bench ac\n* transconductor, extracted by Magic\n.subckt transconductor A B\n.ends\n" \
           "* bias_tree\n.subckt bias_tree A B\n.ends\n"
    assert datasheet.cell_sources(text) == "extracted core, other blocks schematic"
    assert datasheet.cell_sources(text.split("* bias_tree")[0]) == "extracted core"
    assert datasheet.cell_sources("* bias_tree\n.subckt bias_tree A B\n.ends\n") == "schematic"
    drawn = "* cap_array, extracted by Magic\n.subckt cap_array C1 C2 VSS\n.ends\n" \
            "* output_buffer, extracted by Magic\n.subckt output_buffer A\n.ends\n"
    assert datasheet.cell_sources(text + drawn) == \
        "extracted core, capacitor array, output buffer, other blocks schematic"
    assert datasheet.cell_sources(drawn + text) == \
        "extracted core, capacitor array, output buffer, other blocks schematic"
    tree = "* bias_tree, extracted by Magic\n.subckt bias_tree A B\n.ends\n"
    assert datasheet.cell_sources(tree + text.split("* bias_tree")[0] + drawn) == \
        "extracted core, capacitor array, output buffer, bias tree"


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", [
    "| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 |",
    "| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | fine |",
    "| THD | at most one | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | met |",
    "| THD | at most 1 | nan | % | ss_0c_1v62 | 0.005 | 0.03 | met |",
    "| THD | at most 1 |  | % |  |  |  | met |",
    "| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | not measured |",
])
def test_garbled_table_fails(tmp_path, line):
    with pytest.raises(datasheet.InputError):
        datasheet.read_table(write_table(tmp_path, [line]))


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | met |\n")
    with pytest.raises(datasheet.InputError, match="header"):
        datasheet.read_table(path)


@pytest.mark.parametrize("line", ["thd,tt_27c_1v80,0.5%,%,schematic", "thd,tt_27c_1v80,inf,%,schematic",
                                  "thd,tt_27c_1v80,0.5,%", ",tt_27c_1v80,0.5,%,schematic"])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(write_values(tmp_path, [line]))


def test_worst_that_disagrees_with_the_table_fails(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, [line.replace("87.16046", "88.5") for line in SMALL_VALUES]))
    with pytest.raises(datasheet.InputError, match="worst"):
        datasheet.join_rows(small_config(tmp_path), table, values)


def test_unknown_or_missing_rows_fail(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES + ["noise,tt_27c_1v80,150,uVrms,schematic"]))
    with pytest.raises(datasheet.InputError, match="noise"):
        datasheet.join_rows(small_config(tmp_path), table, values)
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES))
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.join_rows(small_config(tmp_path), table[:2], values)
    assert datasheet.join_rows(small_config(tmp_path), table[:2], values, draft=True)[2].state == "not run"


def test_measured_row_without_values_fails(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES[:3]))
    with pytest.raises(datasheet.InputError, match="thd"):
        datasheet.join_rows(small_config(tmp_path), table, values)


# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------

def test_sweep_is_read(tmp_path):
    sweep = datasheet.read_sweep(write_sweep(tmp_path / "sweep"))
    amplitude, distortion = sweep.thd["ss_0c_1v62"]
    assert amplitude[0] == pytest.approx(0.05) and distortion[-1] == pytest.approx(0.2 * 9)
    assert len(sweep.monte_carlo["ff_70c_1v98"][0]) == 100 and sweep.runs == 100
    assert sweep.summary["tt_27c_1v80"]["amplitude_1pct_reached"] is False
    assert sweep.record.key == "C" and sweep.record.commands[0].benches == ["model"]


def test_sweep_runs_are_counted_from_its_tables(tmp_path):
    folder = write_sweep(tmp_path / "sweep")
    path = folder / "ss_0c_1v62" / "monte_carlo.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:41]) + "\n")
    with pytest.raises(datasheet.InputError, match="40, 100 runs"):
        datasheet.read_sweep(folder).runs
    for corner in CORNERS:
        path = folder / corner / "monte_carlo.csv"
        path.write_text("\n".join(path.read_text().splitlines()[:41]) + "\n")
    assert datasheet.read_sweep(folder).runs == 40


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "ss_0c_1v62" / "thd_sweep.csv").unlink(),
    lambda folder: (folder / "command.txt").unlink(),
    lambda folder: (folder / "run.txt").unlink(),
    lambda folder: (folder / "run.txt").write_text((folder / "run.txt").read_text().replace("complete\n", "")),
    lambda folder: (folder / "ff_70c_1v98" / "monte_carlo.csv").write_text("run,cutoff_hz\n0,98\n1,99\n"),
    lambda folder: (folder / "tt_27c_1v80" / "thd_sweep.csv").write_text("amplitude_v,thd_pct\n0.1,0.01\n0.05,0.02\n"),
    lambda folder: (folder / "tt_27c_1v80" / "summary.json").write_text('{"cutoff_hz": 98}'),
])
def test_damaged_sweep_fails(tmp_path, damage):
    folder = write_sweep(tmp_path / "sweep")
    damage(folder)
    with pytest.raises(datasheet.InputError):
        datasheet.read_sweep(folder)


@pytest.mark.parametrize("flag", [None, "false", 0])
def test_sweep_without_the_reached_flag_fails(tmp_path, flag):
    folder = write_sweep(tmp_path / "sweep")
    path = folder / "ss_0c_1v62" / "summary.json"
    summary = json.loads(path.read_text())
    if flag is None:
        del summary["amplitude_1pct_reached"]
    else:
        summary["amplitude_1pct_reached"] = flag
    path.write_text(json.dumps(summary))
    with pytest.raises(datasheet.InputError, match="amplitude_1pct_reached"):
        datasheet.read_sweep(folder)


def test_generator_refuses_a_missing_sweep(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    status = datasheet.main(["--model", str(tmp_path / "absent"), "--signoff", str(tmp_path),
                             "--blocks", str(tmp_path), "--out", str(out), "--allow-dirty"])
    assert status == 1
    assert "model sweep" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "plots").exists()


# ----------------------------------------------------------------------------
# Shortened runs of the recorded targets
# ----------------------------------------------------------------------------
# The folders under tests/cases/shortened_runs/ are shortened runs of the
# recorded make targets, on older netlists, made by
#     make mismatch MISMATCH_SAMPLES=3                             at 2218a8b
#     make crossings CROSSINGS=tt_0c_1v98_nom                      at 881f74b
#     make thd-amplitude THD_AMPLITUDES=0.4,1.2                    at 1a08038
# and cut down to their run.txt, each command's spec/values.csv and
# spec/table.md, and the first cells.spice of each bench with its comment,
# .subckt and .ends lines only.  They test the readers; the datasheet's
# figures come from the whole runs kept in runs/.  The crossing run had local changes in
# six of its inputs, as its record counts; the other two had none.

CASES = Path(__file__).resolve().parent / "cases" / "shortened_runs"

CROSSING        = "tt_0c_1v98_nom"
CROSSING_CUTOFF = {"10": 96.10161, "11": 190.205}


def copy_case(tmp_path, name):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_command_is_parsed():
    command = datasheet.parse_command(
        "signoff sim crossings/mismatch.toml ac ac_tenth --corner tt_27c_1v80,ss_0c_1v62 --samples 30 -j 2"
        " --at amplitude=0.4,1.2 --out build/mismatch/cutoff_tt", "here")
    assert command.config == Path("crossings/mismatch.toml")
    assert command.benches == ["ac", "ac_tenth"]
    assert command.corners == ["tt_27c_1v80", "ss_0c_1v62"]
    assert command.samples == 30
    assert command.at == {"amplitude": ["0.4", "1.2"]}
    assert command.out == Path("build/mismatch/cutoff_tt")


@pytest.mark.parametrize("text", [
    "signoff run crossings/mismatch.toml ac --corner tt_27c_1v80 --out x/y",
    "signoff sim crossings/mismatch.toml --corner tt_27c_1v80 --out x/y",
    "signoff sim crossings/mismatch.toml ac --out x/y",
    "signoff sim crossings/mismatch.toml ac --corner tt_27c_1v80",
    "signoff sim crossings/mismatch.toml ac --corner tt_27c_1v80 --samples three --out x/y",
    "signoff sim crossings/mismatch.toml ac --corner tt_27c_1v80 --seed 4 --out x/y",
    "signoff sim crossings/mismatch.toml ac --corner tt_27c_1v80 --at amplitude --out x/y",
    "signoff sim crossings/mismatch.toml ac --corner tt_27c_1v80 --at amplitude=0.4, --out x/y",
    "signoff sim crossings/mismatch.toml ac --corner tt_27c_1v80 --out x/y --out x/z",
])
def test_garbled_command_fails(text):
    with pytest.raises(datasheet.InputError):
        datasheet.parse_command(text, "here")


@pytest.mark.parametrize("text, expected", [
    ("tt_27c_1v80", ("tt_27c_1v80", 0, {})),
    ("tt_27c_1v80 sample 7", ("tt_27c_1v80", 7, {})),
    ("ss_0c_1v62 amplitude=1.1", ("ss_0c_1v62", 0, {"amplitude": "1.1"})),
])
def test_place_is_read(text, expected):
    assert datasheet.place(text, "here") == expected


@pytest.mark.parametrize("text", ["tt_27c_1v80 sample x", "tt_27c_1v80, sigma of 30 samples", "", "tt amplitude"])
def test_garbled_place_fails(text):
    with pytest.raises(datasheet.InputError):
        datasheet.place(text, "here")


def test_mismatch_spreads_of_the_recorded_case(tmp_path):
    record, spreads = datasheet.read_mismatch(copy_case(tmp_path, "mismatch"))
    assert (record.key, record.commit, record.changed) == ("D", "2218a8b", 0)
    assert len(record.commands) == 5
    assert sorted(spreads) == [("ac.cutoff_hz", "tt_27c_1v80"), ("ac_tenth.cutoff_hz", "tt_27c_1v80"),
                               ("offset.offset_mv", "ff_70c_1v98"), ("offset.offset_mv", "ss_0c_1v62"),
                               ("offset.offset_mv", "tt_27c_1v80")]
    offset = spreads["offset.offset_mv", "tt_27c_1v80"]
    assert list(offset.values) == [-0.171593, -15.9447, -3.91452]
    # `signoff sim signoff/geode_lowpass.toml offset --samples 3` printed 8.241416 for its sigma row
    assert offset.sigma == pytest.approx(8.241416, rel=1e-6)
    assert offset.mean == pytest.approx(-6.676938, rel=1e-6)
    assert offset.unit == "mV" and offset.source == "extracted core, other blocks schematic"
    assert spreads["ac.cutoff_hz", "tt_27c_1v80"].mean == pytest.approx((95.78873 + 100.0986 + 99.9653) / 3)


def test_crossings_of_the_recorded_case(tmp_path):
    record, crossings = datasheet.read_crossings(copy_case(tmp_path, "crossings"))
    assert (record.key, record.commit, record.changed, len(record.commands)) == ("E", "881f74b", 6, 2)
    assert sorted(crossings) == [("10", "ac.cutoff_hz"), ("10", "ac_tenth.cutoff_hz"),
                                 ("10", "transconductor.tc_dc_gain"), ("10", "transconductor.tc_gm_ns"),
                                 ("11", "ac.cutoff_hz"), ("11", "ac_tenth.cutoff_hz")]
    for setting, cutoff in CROSSING_CUTOFF.items():
        assert crossings[setting, "ac.cutoff_hz"].by_corner == {CROSSING: cutoff}
        assert crossings[setting, "ac.cutoff_hz"].setting == setting
    assert crossings["11", "ac_tenth.cutoff_hz"].by_corner == {CROSSING: 18.96474}
    assert crossings["10", "ac_tenth.cutoff_hz"].by_corner == {CROSSING: 9.365249}
    assert crossings["11", "ac.cutoff_hz"].source == "extracted core, capacitor array, output buffer, bias tree"
    assert crossings["10", "transconductor.tc_dc_gain"].source == "extracted core"
    assert crossings["10", "transconductor.tc_dc_gain"].unit == "V/V"


@pytest.mark.parametrize("option, expected", [
    ("", "10"), (" --at bw0=1", "11"), (" --at bw0=1.0", "11"), (" --at bw1=0", "00"), (" --at bw1=0.0", "00"),
])
def test_setting_of_a_crossing_command(option, expected):
    command = datasheet.parse_command(f"signoff sim crossings/crossings.toml ac --corner {CROSSING}{option}"
                                      " --out build/crossings/x", "here")
    assert datasheet.command_setting(command, "here") == expected


@pytest.mark.parametrize("option", ["bw0=0,1", "bw0=0.5", "bw0=2", "vdd=1.62", "pd=1"])
def test_crossing_command_of_no_single_setting_fails(option):
    command = datasheet.parse_command(f"signoff sim crossings/crossings.toml ac --corner {CROSSING} --at {option}"
                                      " --out build/crossings/x", "here")
    with pytest.raises(datasheet.InputError, match="bw|setting|not 0 or 1"):
        datasheet.command_setting(command, "here")


def test_crossing_record_without_bw11_or_with_a_setting_twice_fails(tmp_path):
    folder = copy_case(tmp_path, "crossings")
    record = folder / "run.txt"
    lines = record.read_text().splitlines(keepends=True)
    record.write_text("".join(line for line in lines if "--at bw0=1" not in line))
    with pytest.raises(datasheet.InputError, match="no ac.cutoff_hz at BW = 11"):
        datasheet.read_crossings(folder)
    record.write_text("".join(line * (1 + ("--at bw0=1" in line)) for line in lines))
    with pytest.raises(datasheet.InputError, match="at BW = 11 comes from two commands"):
        datasheet.read_crossings(folder)


def test_thd_points_of_the_recorded_case(tmp_path):
    record, points, source = datasheet.read_thd_points(copy_case(tmp_path, "thd-amplitude"))
    assert record.key == "F" and source == "extracted core, other blocks schematic"
    assert sorted(points) == sorted(CORNERS)
    amplitude, distortion = points["tt_27c_1v80"]
    assert list(amplitude) == [0.4, 1.2]
    assert list(distortion) == [0.0174357, 2.72847]
    assert list(points["ff_70c_1v98"][1]) == [0.0055789, 0.675529]


@pytest.mark.parametrize("name, reader, target", [
    ("mismatch", datasheet.read_mismatch, "make mismatch"),
    ("crossings", datasheet.read_crossings, "make crossings"),
    ("thd-amplitude", datasheet.read_thd_points, "make thd-amplitude"),
])
def test_missing_or_unfinished_record_fails(tmp_path, name, reader, target):
    with pytest.raises(datasheet.InputError, match=target):
        reader(tmp_path / "absent")
    folder = copy_case(tmp_path, name)
    edit(folder / "run.txt", "complete\n", "")
    with pytest.raises(datasheet.InputError, match="part-way"):
        reader(folder)


@pytest.mark.parametrize("old, new, message", [
    ("commit 2218a8b", "commit 2218a8", "not a commit"),
    ("changed 0", "changed none", "not a count"),
    ("folder build/mismatch\n", "", "no folder"),
    ("changed 0\n", "changed 0\nchanged 0\n", "cannot read"),
    ("complete", "done\ncomplete", "cannot read"),
    ("--out build/mismatch/offset_ss", "--out build/other/offset_ss", "outside"),
    ("--out build/mismatch/offset_ss", "--out build/mismatch", "outside"),
    ("--samples 3 -j 2 --out build/mismatch/offset_ff", "-j 2 --out build/mismatch/offset_ff", "no mismatch"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    folder = copy_case(tmp_path, "mismatch")
    edit(folder / "run.txt", old, new)
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.read_mismatch(folder)


@pytest.mark.parametrize("damage, message", [
    (lambda spec: (spec / "values.csv").unlink(), "missing"),
    (lambda spec: (spec / "table.md").unlink(), "missing"),
    (lambda spec: edit(spec / "values.csv", "row,where,value,unit,netlist", "row,place,value,unit,netlist"),
     "header"),
    (lambda spec: edit(spec / "values.csv", "-15.9447", "-15.9447x"), "not a number"),
    (lambda spec: edit(spec / "values.csv", "sample 3", "sample 2"), "twice"),
    (lambda spec: edit(spec / "values.csv", "tt_27c_1v80 sample 3", "ss_0c_1v62 sample 3"), "no place"),
    (lambda spec: edit(spec / "values.csv", "tt_27c_1v80 sample 3", "tt_27c_1v80 sample 4"), "no place"),
    (lambda spec: edit(spec / "values.csv", "tt_27c_1v80 sample 3", "tt_27c_1v80"), "no place"),
    (lambda spec: (spec / "values.csv").write_text(
        "\n".join((spec / "values.csv").read_text().splitlines()[:3]) + "\n"), "2 of the 3"),
    (lambda spec: (spec / "values.csv").write_text("row,where,value,unit,netlist\n"), "0 values"),
    (lambda spec: edit(spec / "table.md", "| -0.17159 |", "| -0.2 |"), "no value of values.csv"),
    (lambda spec: shutil.rmtree(spec / "offset"), "cells.spice"),
])
def test_damaged_mismatch_output_fails(tmp_path, damage, message):
    folder = copy_case(tmp_path, "mismatch")
    damage(folder / "offset_tt" / "spec")
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.read_mismatch(folder)


def test_crossing_and_thd_outputs_with_a_figure_missing_fail(tmp_path):
    folder = copy_case(tmp_path, "crossings")
    values = folder / "blocks" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("crossing_cutoff_tenth,")))
    with pytest.raises(datasheet.InputError, match="crossing_cutoff_tenth"):
        datasheet.read_crossings(folder)

    folder = Path(shutil.copytree(CASES / "crossings", tmp_path / "again"))
    edit(folder / "bw11" / "spec" / "values.csv", f"{CROSSING} bw0=1.0", f"{CROSSING} bw0=0.0")
    with pytest.raises(datasheet.InputError, match="no place"):
        datasheet.read_crossings(folder)

    folder = copy_case(tmp_path, "thd-amplitude")
    edit(folder / "thd" / "spec" / "values.csv", "ss_0c_1v62 amplitude=1.2", "ss_0c_1v62 amplitude=1.1")
    with pytest.raises(datasheet.InputError, match="no place"):
        datasheet.read_thd_points(folder)


def git_in(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_stale_inputs_of_a_record(tmp_path):
    git_in(tmp_path, "init", "-q")
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "cell.spice").write_text(".subckt cell A\n.ends\n")
    (tmp_path / "notes.md").write_text("first\n")
    git_in(tmp_path, "add", ".")
    git_in(tmp_path, "commit", "-q", "-m", "first")
    commit = datasheet.git("rev-parse", "--short=7", "HEAD", root=tmp_path).strip()
    record = datasheet.Record("D", "make mismatch", tmp_path, commit, ["ip"], 0, [])
    assert datasheet.stale_inputs(record, root=tmp_path) == []

    # a change outside the inputs, committed, leaves the run current
    (tmp_path / "notes.md").write_text("second\n")
    git_in(tmp_path, "commit", "-q", "-am", "second")
    assert datasheet.stale_inputs(record, root=tmp_path) == []

    (tmp_path / "ip" / "cell.spice").write_text(".subckt cell A B\n.ends\n")
    assert "ip/cell.spice" in datasheet.stale_inputs(record, root=tmp_path)[0]
    git_in(tmp_path, "commit", "-q", "-am", "third")
    assert "ip/cell.spice" in datasheet.stale_inputs(record, root=tmp_path)[0]

    record.changed = 2
    assert "2 of its input files had local changes" in datasheet.stale_inputs(record, root=tmp_path)[0]
    record.commit = "0123456"
    with pytest.raises(datasheet.InputError, match="git diff"):
        datasheet.stale_inputs(record, root=tmp_path)


def recorded_cases(tmp_path):
    return datasheet.read_recorded(copy_case(tmp_path, "mismatch"), copy_case(tmp_path, "crossings"),
                                   copy_case(tmp_path, "thd-amplitude"))


def offset_row(sigma, source="extracted core, other blocks schematic", samples=3):
    row = datasheet.Row("offset", f"differential output offset, sigma of {samples} samples", "", "offset",
                        None, 15.0, "mV", False, True, "met", {"tt_27c_1v80": sigma})
    row.source, row.run = source, "A"
    return row


def test_offset_of_the_same_samples_must_agree(tmp_path):
    recorded = recorded_cases(tmp_path)
    assert "agree" in datasheet.offset_agreement(offset_row(8.241416), recorded)
    for sigma in (2 * 8.241416, 8.241416 / 2, 8.3):
        with pytest.raises(datasheet.InputError, match="same samples"):
            datasheet.offset_agreement(offset_row(sigma), recorded)
    assert "other netlists" in datasheet.offset_agreement(offset_row(7.06, "schematic"), recorded)
    assert "another count of samples" in datasheet.offset_agreement(offset_row(7.06, samples=30), recorded)
    recorded.mismatch.stale = ["1 of its input files differ"]
    assert "revision" in datasheet.offset_agreement(offset_row(7.06), recorded)


def test_shortened_runs_are_only_a_draft(tmp_path):
    recorded = recorded_cases(tmp_path)
    config = datasheet.read_config("signoff/geode_lowpass.toml")
    with pytest.raises(datasheet.InputError, match="3 samples"):
        datasheet.check_recorded(recorded, config, draft=False)
    datasheet.check_recorded(recorded, config, draft=True)
    for spread in recorded.spreads.values():
        spread.values = np.resize(spread.values, 30)
    with pytest.raises(datasheet.InputError, match="1 of the 8 crossings"):
        datasheet.check_recorded(recorded, config, draft=False)


@pytest.mark.parametrize("first, second", [(86.4, 112.0), (112.0, 86.4)])
def test_crossing_table_gives_least_and_greatest_in_either_order(tmp_path, first, second):
    recorded = recorded_cases(tmp_path)
    recorded.crossings = {("10", "ac.cutoff_hz"): datasheet.Crossing(
        "ac.cutoff_hz", "10", "Hz", "extracted core", {"ss_0c_1v98_high": first, "ff_70c_1v62_low": second})}
    lines = datasheet.crossing_table(recorded, {"ac.cutoff_hz": (80.0, 120.0)})
    cells = [line.strip(" *-") for line in lines[lines.index(".. list-table::"):] if line.startswith("  ")]
    least = "ss_0c_1v98_high" if first < second else "ff_70c_1v62_low"
    greatest = "ff_70c_1v62_low" if first < second else "ss_0c_1v98_high"
    assert cells[-9:] == ["cutoff", "10", "80 to 120", "86.4", least, "112", greatest, "Hz", "extracted core"]


def test_crossing_table_judges_bw11_by_the_row_of_that_setting(tmp_path):
    recorded = recorded_cases(tmp_path)
    limits = {"ac.cutoff_hz": (80.0, 120.0), "ac_tenth.cutoff_hz": (8.0, 12.0), "modes.cutoff_bw11_hz": (160.0, 240.0)}
    lines = datasheet.crossing_table(recorded, limits)
    cells = [line.strip(" *-") for line in lines if line.startswith(("   * -", "     -"))]
    rows = [cells[count:count + 9] for count in range(9, len(cells), 9)]
    assert [row[:3] for row in rows] == [
        ["cutoff", "10", "80 to 120"], ["cutoff", "11", "160 to 240"],
        ["cutoff at one tenth of IREF", "10", "8 to 12"], ["cutoff at one tenth of IREF", "11", "none"],
        ["transconductor Gm", "10", "none"], ["transconductor DC gain", "10", "none"]]
    assert rows[1][3:7] == ["190.2", CROSSING, "190.2", CROSSING]
    assert "at BW = 10, and the ac benches again at BW = 11 (run E)" in " ".join(lines)


def range_row(by_corner):
    return datasheet.Row("dynamic_range", "dynamic range", "", "model", 64.0, None, "dB", True, True, "met",
                         by_corner)


def test_dynamic_range_is_a_bound_where_1pct_was_not_reached(tmp_path):
    sweep = datasheet.read_sweep(write_sweep(tmp_path / "sweep"))
    # the written sweep reaches 1 % at ss and ff only
    rows = [range_row({"tt_27c_1v80": 70.0, "ss_0c_1v62": 69.0, "ff_70c_1v98": 68.0})]
    assert datasheet.range_bounds(rows, sweep) == {("dynamic_range", "tt_27c_1v80"): True}
    for value in (70.1, 69.9):
        with pytest.raises(datasheet.InputError, match="bound"):
            datasheet.range_bounds([range_row({"tt_27c_1v80": value})], sweep)
    assert datasheet.range_bounds([range_row({"ss_0c_1v62": 75.0})], sweep) == {}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_pin_table_follows_the_top_cell():
    ports = datasheet.top_ports(ROOT / "ip" / "geode_lowpass.spice", "geode_lowpass")
    assert ports[-3:] == ["PD", "BW1", "BW0"]
    text = "\n".join(datasheet.pins(ports))
    for pin in ("PD", "BW1", "BW0"):
        assert f"   * - ``{pin}``\n     - input\n     - " in text
    assert text.count("static CMOS level of 0 V or VDD") == 3
    with pytest.raises(datasheet.InputError, match="pin table"):
        datasheet.pins([port for port in ports if port != "BW0"])


def write_deck(folder, extra=""):
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches" / "fixture.spice").write_text(
        ".param vcm = 0.9\n.param pd  = 0\n.param bw1 = 1\n.param bw0 = 0\n.param bw1_set = {bw1}\n"
        "Rsp   SP    INP   22k\nClp   OUTP  VSS   4p\n" + extra)
    deck = folder / "ac.sp"
    deck.write_text("title\n.include ../ip/geode_lowpass.spice\n.include $ROOT/benches/fixture.spice\n"
                    ".param iref = 15n\n")
    return deck


def test_bench_fixture_is_read_through_its_include(tmp_path):
    found = datasheet.fixture(write_deck(tmp_path), root=tmp_path)
    assert found == pytest.approx({"vcm_v": 0.9, "iref_a": 15e-9, "source_ohm": 22e3, "load_f": 4e-12,
                                   "pd": 0, "bw1": 1, "bw0": 0})
    assert datasheet.fixture(ROOT / "benches" / "ac_tenth.sp")["iref_a"] == pytest.approx(2e-9)


def test_bench_fixture_missing_or_doubled_fails(tmp_path):
    deck = write_deck(tmp_path, ".param vcm = 1.0\n")
    with pytest.raises(datasheet.InputError, match="expected one vcm, found 2"):
        datasheet.fixture(deck, root=tmp_path)
    (tmp_path / "benches" / "fixture.spice").unlink()
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.fixture(deck, root=tmp_path)


@pytest.mark.parametrize("name, level", [("bw0", 1), ("bw1", 0), ("pd", 1)])
def test_conditions_refuse_a_bench_off_the_specification_setting(name, level):
    config = datasheet.read_config("signoff/geode_lowpass.toml")
    nominal = datasheet.fixture(ROOT / "benches" / "ac.sp")
    tenth = datasheet.fixture(ROOT / "benches" / "ac_tenth.sp")
    assert "   * - bandwidth select BW1 BW0\n     - 10\n" in "\n".join(datasheet.conditions(config, nominal, tenth))
    with pytest.raises(datasheet.InputError, match="mode levels"):
        datasheet.conditions(config, dict(nominal, **{name: level}), tenth)


def test_signoff_area_is_read_from_the_report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"cap_array.area_um2": 61234.5,
                                                                  "output_buffer.area_um2": 1500}}))
    assert datasheet.signoff_area(tmp_path, "cap_array") == 61234.5
    assert datasheet.signoff_area(tmp_path, "output_buffer") == 1500.0


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{not json", "gives no cap_array.area_um2"),
    (json.dumps({"figures": {"output_buffer.area_um2": 10}}), "gives no cap_array.area_um2"),
    (json.dumps({"figures": {"cap_array.area_um2": "wide"}}), "gives cap_array.area_um2 = 'wide'"),
    (json.dumps({"figures": {"cap_array.area_um2": -4}}), "gives cap_array.area_um2 = -4"),
])
def test_missing_or_garbled_area_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.signoff_area(tmp_path, "cap_array")


def test_cell_box_of_the_named_cell(tmp_path):
    import gdstk

    library = gdstk.Library()
    library.new_cell("cap_array").add(gdstk.rectangle((-5, 0), (295, 200)))
    library.new_cell("other").add(gdstk.rectangle((0, 0), (10, 10)))
    library.write_gds(tmp_path / "blocks.gds")
    assert datasheet.cell_box(tmp_path / "blocks.gds", "cap_array") == pytest.approx((300, 200))
    with pytest.raises(datasheet.InputError, match="no drawn top cell output_buffer"):
        datasheet.cell_box(tmp_path / "blocks.gds", "output_buffer")
    with pytest.raises(datasheet.InputError, match="is missing"):
        datasheet.cell_box(tmp_path / "absent.gds", "cap_array")


# ----------------------------------------------------------------------------
# Bandwidth settings and power-down
# ----------------------------------------------------------------------------
# tests/cases/modes/ holds the outputs of
#     signoff sim signoff/geode_lowpass.toml ac modes powerdown bandwidth_step
#         --corner tt_27c_1v80,ss_0c_1v62,ff_70c_1v98 -j 2 --out filter
#     signoff sim signoff/geode_lowpass.toml tree_match --corner tt_27c_1v80
#         --samples 30 -j 2 --out tree_match
# at 881f74b, cut down as the shortened runs are, with the run.log of every
# modes and powerdown run kept whole.  A whole `signoff run` writes the same
# tables into one folder, with each row only at its own corners.

MODES = Path(__file__).resolve().parent / "cases" / "modes"


def modes_values():
    """{row: {place: value}} of the modes case, each row at its configured corners only."""
    corners = {row["name"]: row.get("corners") for row in datasheet.read_config("signoff/geode_lowpass.toml").rows}
    measured = {}
    for run in ("filter", "tree_match"):
        for name, values in datasheet.read_values(MODES / run / "spec" / "values.csv").items():
            measured[name] = {value.where: value.value for value in values
                              if not corners[name] or value.corner in corners[name]}
    return measured


def modes_signoff(folder, extra=None):
    """A sign-off folder of the filter with the rows and bench outputs of the modes case."""
    write_signoff(folder, "signoff/geode_lowpass.toml", modes_values() | (extra or {}), "geode_lowpass")
    for run in ("filter", "tree_match"):
        for bench in (MODES / run / "spec").iterdir():
            if bench.is_dir():
                shutil.copytree(bench, folder / "spec" / bench.name, dirs_exist_ok=True)
    config = datasheet.read_config("signoff/geode_lowpass.toml")
    _, _, rows = datasheet.read_signoff("A", folder, config.path, "signoff/pending", draft=False)
    return rows


def test_bench_prints_are_read_once_each(tmp_path):
    run = tmp_path / "spec" / "modes" / "tt_27c_1v80"
    run.mkdir(parents=True)
    (run / "run.log").write_text("gain_1hz_db         =  -8.557578e-02\nidd_bw10_ua = 1.1672\n"
                                 "Note: idd_bw11_ua = 9\nidd_bw11_ua = 2.28365\n")
    found = datasheet.bench_prints(tmp_path, "modes", "tt_27c_1v80", ["idd_bw10_ua", "idd_bw11_ua", "gain_1hz_db"])
    assert found == {"idd_bw10_ua": 1.1672, "idd_bw11_ua": 2.28365, "gain_1hz_db": -0.08557578}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("idd_bw10_ua = 1.1672\n", "prints idd_bw11_ua 0 times"),
    ("idd_bw10_ua = 1.1672\nidd_bw11_ua = 2.3\nidd_bw11_ua = 2.4\n", "prints idd_bw11_ua 2 times"),
    ("idd_bw10_ua = 1.1672\nidd_bw11_ua = high\n", "not a number"),
])
def test_missing_or_garbled_bench_prints_fail(tmp_path, text, message):
    run = tmp_path / "spec" / "modes" / "tt_27c_1v80"
    run.mkdir(parents=True)
    if text is not None:
        (run / "run.log").write_text(text)
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.bench_prints(tmp_path, "modes", "tt_27c_1v80", ["idd_bw10_ua", "idd_bw11_ua"])


def test_modes_of_the_case(tmp_path):
    rows = modes_signoff(tmp_path / "filter")
    modes = datasheet.read_modes(tmp_path / "filter", rows, CORNERS)
    assert sorted(modes.prints) == sorted(CORNERS) and sorted(modes.outputs) == sorted(CORNERS)
    assert modes.prints["tt_27c_1v80"]["idd_bw00_ua"] == 0.314347
    assert modes.prints["tt_27c_1v80"]["idd_bw11_ua"] == 2.28365
    assert modes.prints["ff_70c_1v98"]["irn_bw11_uvrms"] == 172.09
    assert modes.prints["ss_0c_1v62"]["cutoff_bw10_hz"] == 86.4889
    assert modes.outputs == {"tt_27c_1v80": 3.733e-05, "ss_0c_1v62": 1.2861e-05, "ff_70c_1v98": 0.000167959}
    by_name = {row.name: row for row in rows}
    assert by_name["power_down_current_typical"].by_corner == {"tt_27c_1v80": 0.107499}
    assert by_name["tree_match_ib2"].label == "random error of tree output IB2, sigma of 30 samples"
    assert by_name["tree_match_ib2"].by_corner == {"tt_27c_1v80": pytest.approx(0.5879325789082164)}


@pytest.mark.parametrize("setting, factor", [("01", 2), ("01", 0.5), ("10", 2), ("11", 0.5)])
def test_modes_whose_cutoff_is_not_the_row_fail(tmp_path, setting, factor):
    rows = modes_signoff(tmp_path / "filter")
    path = tmp_path / "filter" / "spec" / "modes" / "ss_0c_1v62" / "run.log"
    text = path.read_text()
    printed = re.search(rf"(?m)^cutoff_bw{setting}_hz = (\S+)$", text)
    path.write_text(text.replace(printed[0], f"cutoff_bw{setting}_hz = {float(printed[1]) * factor:g}"))
    with pytest.raises(datasheet.InputError, match=f"BW = {setting} at ss_0c_1v62"):
        datasheet.read_modes(tmp_path / "filter", rows, CORNERS)


def test_modes_without_their_log_fail(tmp_path):
    rows = modes_signoff(tmp_path / "filter")
    (tmp_path / "filter" / "spec" / "powerdown" / "ff_70c_1v98" / "run.log").unlink()
    with pytest.raises(datasheet.InputError, match="powerdown/ff_70c_1v98/run.log is missing"):
        datasheet.read_modes(tmp_path / "filter", rows, CORNERS)


def table_rows(lines, columns):
    """The body rows of the last list-table in lines."""
    start = max(count for count, line in enumerate(lines) if line == ".. list-table::")
    cells = []
    for line in lines[start:]:
        if line.startswith("   * - "):
            cells.append([line[7:]])
        elif line.startswith("     -"):
            cells[-1].append(line[7:])
        elif cells and not line:
            break
    assert all(len(row) == columns for row in cells)
    return cells[1:]


def test_modes_section_of_the_case(tmp_path):
    rows = modes_signoff(tmp_path / "filter")
    modes = datasheet.read_modes(tmp_path / "filter", rows, CORNERS)
    lines = datasheet.modes_section(rows, modes, CORNERS, ["tt", "ss", "ff"])
    text = "\n".join(lines)
    assert lines[0] == "5. Bandwidth settings and power-down"

    start = next(count for count, line in enumerate(lines) if line.startswith("The supply current and the input"))
    cutoffs = table_rows(lines[:start], 8)
    assert cutoffs == [
        ["00", "25", "20 to 30", "24.33", "21.63", "27.73", "met", "A"],
        ["01", "50", "40 to 60", "48.8", "43.4", "55.5", "met", "A"],
        ["10", "100", "80 to 120", "97.18", "86.49", "110.3", "met", "A"],
        ["11", "200", "160 to 240", "192", "171", "217.5", "met", "A"],
    ]
    end = next(count for count, line in enumerate(lines) if line.startswith("The rows of power"))
    draws = table_rows(lines[:end], 7)
    assert draws[0] == ["00", "0.3143", "0.2837", "0.363", "155.4", "142.2", "173.9"]
    assert draws[3] == ["11", "2.284", "2.067", "2.623", "155.5", "143.8", "172.1"]
    paragraph = " ".join(lines[start:])
    assert "The 2 uA limit of the supply current row is that of the 100 Hz setting (BW = 10)" in paragraph
    assert "At BW = 11 the filter draws 2.284 uA at tt_27c_1v80." in paragraph

    others = table_rows(lines, 8)
    assert [row[0] for row in others] == [
        "supply current in power-down", "supply current in power-down, typical corner", "output level in power-down",
        "wake-up after PD falls", "settling after BW = 10 to 00", "settling after BW = 00 to 10",
        *[f"random error of tree output {leg}, sigma of 30 samples" for leg in ("IB1", "IB2", "IB3", "IB4", "IBUF")]]
    assert others[0] == ["supply current in power-down", "at most 100", "0.1075", "0.03079", "0.8096", "nA", "met", "A"]
    assert others[1][2:5] == ["0.1075", "", ""]
    assert others[2] == ["output level in power-down", "none", "3.733e−05", "1.286e−05", "0.000168", "mV",
                         "measured, no row", "A"]
    assert others[6][2:] == ["0.4645", "", "", "%", "met", "A"]
    assert "(extracted core, capacitor array, output buffer, bias tree)" in text


def test_modes_section_of_a_draft_without_the_modes_run(tmp_path):
    folder = tmp_path / "filter"
    write_signoff(folder, "signoff/geode_lowpass.toml",
                  {"cutoff": {"tt_27c_1v80": 97.9, "ss_0c_1v62": 87.2, "ff_70c_1v98": 111.1}}, "geode_lowpass")
    write_runs(folder, "ac", "response.txt", ["frequency", "response"], [np.arange(1.0, 4.0), np.zeros(3)])
    config = datasheet.read_config("signoff/geode_lowpass.toml")
    _, _, rows = datasheet.read_signoff("A", folder, config.path, "signoff/pending", draft=True)
    modes = datasheet.read_modes(folder, rows, CORNERS)
    assert modes.prints == {} and modes.outputs == {}
    lines = datasheet.modes_section(rows, modes, CORNERS, ["tt", "ss", "ff"])
    start = next(count for count, line in enumerate(lines) if line.startswith("The supply current and the input"))
    assert table_rows(lines[:start], 8)[0] == ["00", "25", "20 to 30", "", "", "", "unmet, not measured", "A"]
    assert table_rows(lines, 8)[2][2:6] == ["", "", "", "mV"]


def test_stale_run_that_lacks_a_row_names_its_command(tmp_path):
    folder = tmp_path / "filter"
    write_signoff(folder, "signoff/geode_lowpass.toml", {}, "geode_lowpass")
    table = folder / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True) if "BW = 11" not in line))
    report = json.loads((folder / "report.json").read_text())
    report["inputs"] = {"signoff/geode_lowpass.toml": "0" * 64}
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.InputError, match="rerun `signoff run signoff/geode_lowpass.toml`"):
        datasheet.read_signoff("A", folder, "signoff/geode_lowpass.toml", "signoff/pending", draft=False)
    report["inputs"] = {}
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.InputError, match="row cutoff_200hz is missing from table.md$"):
        datasheet.read_signoff("A", folder, "signoff/geode_lowpass.toml", "signoff/pending", draft=False)


# ----------------------------------------------------------------------------
# Whole generator
# ----------------------------------------------------------------------------

def csv_line(fields):
    text = io.StringIO()
    csv.writer(text, lineterminator="").writerow(fields)
    return text.getvalue()


def write_signoff(folder, config_path, measured, name, report_figures=None):
    """A sign-off folder whose rows are unmeasured but for those given as {row: {corner: value}}."""
    config = datasheet.read_config(config_path)
    table, values = [], []
    for row in config.rows:
        about = (row.get("about") or row["name"]).replace("|", r"\|")
        bars = (("least", "min"), ("most", "max"))
        limit = ", ".join(f"at {word} {row[key]:.7g}" for word, key in bars if key in row)
        figures = measured.get(row["name"])
        if figures:
            pick = datasheet.worst(list(figures.values()), row.get("min"), row.get("max"))
            where = next(corner for corner, value in figures.items() if value == pick)
            table.append(f"| {about} | {limit} | {pick:.5g} | {row['unit']} | {where} | {min(figures.values()):.5g}"
                         f" | {max(figures.values()):.5g} | met |")
            values += [csv_line([row["name"], corner, value, row["unit"], "layout"])
                       for corner, value in figures.items()]
        else:
            table.append(f"| {about} | {limit} |  | {row['unit']} |  |  |  | not measured |")
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    write_table(folder / "spec", table)
    write_values(folder / "spec", values)
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN", "inputs": {},
                                                    "figures": report_figures or {}}))


def write_runs(folder, bench, file, names, columns):
    for corner in CORNERS:
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
        (run / file).write_text("\n".join(lines) + "\n")
        (run / "cells.spice").write_text("* The cells of bench x\n* transconductor, extracted by Magic\n"
                                         ".subckt transconductor A\n.ends\n* bias_tree\n.subckt bias_tree A\n.ends\n")


def test_generator_writes_the_datasheet(tmp_path, capsys):
    import gdstk

    filter_folder, blocks = tmp_path / "filter", tmp_path / "blocks"
    modes_signoff(filter_folder, {"dynamic_range": {"tt_27c_1v80": 70.0, "ss_0c_1v62": 69.0, "ff_70c_1v98": 68.0}})
    block_rows = {"transconductor": {"transconductance": {"tt_27c_1v80": 31.5, "ss_0c_1v62": 31.2,
                                                          "ff_70c_1v98": 31.8}},
                  "cap_array": {"capacitor_ratio": {"tt_27c_1v80": 2.001, "ss_0c_1v62": 2.002,
                                                    "ff_70c_1v98": 2.0005}},
                  "output_buffer": {},
                  "bias_tree": {"spread": {"tt_27c_1v80": 6.6e-7, "ss_0c_1v62": 5.7e-7, "ff_70c_1v98": 1.0e-6}}}
    areas = {"transconductor": 5000.0, "cap_array": 20000.0, "output_buffer": 1500.0, "bias_tree": 4000.0}
    library = gdstk.Library()
    for count, (cell, rows) in enumerate(block_rows.items()):
        write_signoff(blocks / cell, f"signoff/{cell}.toml", rows, cell, {f"{cell}.area_um2": areas[cell]})
        library.new_cell(cell).add(gdstk.rectangle((0, 0), (100 + 10 * count, 50)))
    frequency = np.logspace(-1, 4, 50)
    gain = -10 * np.log10(1 + (frequency / 100) ** 4)
    write_runs(filter_folder, "ac", "response.txt", ["frequency", "response"], [frequency, gain])
    write_runs(filter_folder, "ac_tenth", "response.txt", ["frequency", "response"], [frequency / 10, gain])
    write_runs(filter_folder, "noise", "noise_density.txt", ["frequency", "onoise_spectrum"],
               [frequency, 1e-5 / frequency])
    write_runs(blocks / "transconductor", "transconductor", "log.txt", ["x"], [frequency])
    write_runs(blocks / "cap_array", "cap_array", "log.txt", ["x"], [frequency])
    write_runs(blocks / "bias_tree", "bias_tree", "log.txt", ["x"], [frequency])

    # the macro, larger than its blocks by its wiring
    write_signoff(blocks / "geode_lowpass_macro", "signoff/geode_lowpass_macro.toml",
                  {"macro_cutoff": {"tt_27c_1v80": 97.1, "ss_0c_1v62": 86.9, "ff_70c_1v98": 110.2}},
                  "geode_lowpass_macro", {"geode_lowpass.area_um2": 70000.0})
    write_runs(blocks / "geode_lowpass_macro", "macro", "log.txt", ["x"], [frequency])
    library.new_cell("geode_lowpass").add(gdstk.rectangle((0, 0), (300, 200)))

    (tmp_path / "gds").mkdir()
    for cell in [*block_rows, "geode_lowpass"]:
        single = gdstk.Library()
        single.add(library[cell])
        single.write_gds(tmp_path / "gds" / f"{cell}.gds")
        (tmp_path / f"{cell}.png").write_bytes(b"picture")

    # the shortened runs, dated to this commit so that only their shortness stops them
    head = datasheet.git("rev-parse", "--short=7", "HEAD").strip()
    recorded = []
    for name, option in (("mismatch", "--mismatch"), ("crossings", "--crossings"),
                         ("thd-amplitude", "--thd-amplitude")):
        folder = copy_case(tmp_path, name)
        record = folder / "run.txt"
        record.write_text(re.sub(r"(?m)^commit \w+$", f"commit {head}", record.read_text()))
        recorded += [option, str(folder)]

    out = tmp_path / "doc" / "datasheet.rst"
    arguments = ["--signoff", str(filter_folder), "--curves", str(filter_folder), "--blocks", str(blocks),
                 "--model", str(write_sweep(tmp_path / "sweep")), "--gds", str(tmp_path / "gds"),
                 "--pictures", str(tmp_path), "--out", str(out), "--allow-dirty", *recorded]
    assert datasheet.main(arguments) == 1
    assert "3 samples" in capsys.readouterr().err and not out.exists()

    assert datasheet.main(arguments + ["--draft"]) == 0
    text = out.read_text()
    assert text.startswith(".. This file is generated by geode/datasheet.py (`make datasheet`)")
    for number in range(1, 9):
        assert f"\n{number}. " in text
    assert "transconductor core measures 100.0 um by 50.0 um" in text
    assert "capacitor array measures 110.0 um by 50.0 um" in text
    assert "output buffer measures 120.0 um by 50.0 um" in text
    assert "bias tree measures 130.0 um by 50.0 um" in text
    assert not re.search(r"tree[^.]*(schematic|estimate)", text)

    # areas from the runs, copies counted
    assert "     - 4 × 5,000\n     - 20,000\n     - ``transconductor.area_um2`` of run B\n" in text
    assert "     - 2 × 20,000\n     - 40,000\n     - ``cap_array.area_um2`` of run G\n" in text
    assert "     - 1 × 1,500\n     - 1,500\n     - ``output_buffer.area_um2`` of run H\n" in text
    assert "     - 1 × 4,000\n     - 4,000\n     - ``bias_tree.area_um2`` of run I\n" in text
    assert "   * - blocks\n     -\n     - 65,500\n" in text and "add up to 0.066 mm²" in text
    assert "     - 70,000\n     - ``geode_lowpass.area_um2`` of run J\n" in text
    assert "takes 0.070 mm², against an aim of 0.20 mm²" in " ".join(text.split())
    assert "macro measures 300.0 um by 200.0 um" in text
    assert "cutoff of the whole extracted macro (project row)" in text
    assert "   * - ss_0c_1v62\n     - 86.9\n     - 86.49\n     - +0.475\n" in text
    assert "   * - tt_27c_1v80\n     - 97.1\n     - 97.18\n     - -0.087\n" in text
    assert "C1 over C2, drawn capacitor array alone (project row)" in text
    assert "     - 2.001\n     - 2.002\n     - 2.0005\n" in text
    assert "IB1 to IB4 spread, drawn bias tree alone (project row)" in text
    for key, cell in (("G", "cap_array"), ("H", "output_buffer"), ("I", "bias_tree")):
        assert f"   * - {key}\n     - ``signoff run signoff/{cell}.toml``\n     - SIGNOFF OPEN\n" in text
    assert "extracted core, other blocks schematic" in text and "unmet, not measured" in text

    # the pins and the settings, whose rows stand in section 5 alone
    for pin in ("PD", "BW1", "BW0"):
        assert f"   * - ``{pin}``\n     - input\n" in text
    assert "while C1 and C2 hold their charge, which leakage carries toward VDD over a long power-down\n" in text
    assert ("   * - wake-up after PD falls\n     - from PD falling to the differential output within 1 mV of its"
            " settled value, BW = 10, 0.2 V differential input held at DC through power-down, after 12 ms of"
            " power-down. A longer power-down lengthens the wake-up.\n") in text
    section4, _, rest = text.partition("5. Bandwidth settings and power-down")
    section5 = rest.partition("6. Typical curves")[0]
    assert "   * - supply current in power-down (project row)\n" not in section4
    assert "   * - 11\n     - 200\n     - 160 to 240\n     - 192\n     - 171\n     - 217.5\n     - met\n" in section5
    assert "At BW = 11 the filter draws 2.284 uA at tt_27c_1v80." in " ".join(section5.split())
    assert "``signoff run signoff/geode_lowpass.toml``" in text
    assert "Draft." in text
    assert sorted(path.name for path in (out.parent / "plots").iterdir()) == sorted(datasheet.PLOTS.values())

    # the written sweep reaches no 1 % THD at tt, so both of its figures there are bounds
    assert "     - above 1.2\n" in text
    assert text.count("     - at least 70\n") == 2
    assert "A figure marked \"at least\" is a bound." in text

    # recorded runs, their sources and their commands
    for key, target in (("D", "make mismatch"), ("E", "make crossings"), ("F", "make thd-amplitude")):
        assert f"   * - {key}\n     - ``{target}``\n     - recorded at commit {head}\n" in text
    assert "extracted core, other blocks schematic, run D" in text
    assert "offset sigma, 3 samples" in text and "     - 8.241\n" in text
    assert "    signoff sim crossings/mismatch.toml offset --corner ss_0c_1v62 --samples 3" in text
    assert "     - 2.728\n" in text and "(extracted core, other blocks schematic)" in text
    for setting, cutoff in CROSSING_CUTOFF.items():
        assert f"   * - cutoff\n     - {setting}\n" in text
        assert f"     - {datasheet.show(cutoff)}\n     - {CROSSING}\n" in text
    assert "   * - cutoff\n     - 11\n     - 160 to 240\n" in text
    assert "transconductor DC gain" in text

    # a block's run without its area stops the generator
    report = blocks / "cap_array" / "report.json"
    saved = report.read_text()
    report.write_text(json.dumps({"name": "cap_array", "verdict": "OPEN", "inputs": {}, "figures": {}}))
    assert datasheet.main(arguments + ["--draft"]) == 1
    assert "gives no cap_array.area_um2" in capsys.readouterr().err
    report.write_text(saved)

    # a folder without its report is no sign-off run, unless a draft is asked for
    (filter_folder / "report.json").unlink()
    assert datasheet.main(arguments) == 1
    assert "report.json is missing" in capsys.readouterr().err
    assert datasheet.main(arguments + ["--draft"]) == 0


# ----------------------------------------------------------------------------
# Mismatch yield at the worst crossing
# ----------------------------------------------------------------------------

def yield_case(first, second, samples=(99.0, 101.0)):
    """Two crossings of the cutoff at BW = 10, and a spread of relative sigma 1/70.71 at tt."""
    crossing = datasheet.Crossing("ac.cutoff_hz", "10", "Hz", "extracted core",
                                  {"ss_0c_1v98_high": first, "ff_70c_1v62_low": second})
    spread = datasheet.Spread("ac.cutoff_hz", datasheet.CORNERS[0], "Hz", "extracted core", np.array(samples))
    return types.SimpleNamespace(crossings={("10", "ac.cutoff_hz"): crossing},
                                 spreads={("ac.cutoff_hz", datasheet.CORNERS[0]): spread})


@pytest.mark.parametrize("first, second, corner, value", [
    (85.0, 112.0, "ss_0c_1v98_high", 85.0),
    (112.0, 85.0, "ff_70c_1v62_low", 85.0),
    (90.0, 117.0, "ff_70c_1v62_low", 117.0),
])
def test_yield_takes_the_crossing_nearest_a_limit(first, second, corner, value):
    limits = {"ac.cutoff_hz": (80, 120)}
    [(figure, setting, bounds, worst, cutoff, sigma, distance, share)] = datasheet.yield_rows(
        yield_case(first, second), limits)
    relative = np.std([99.0, 101.0], ddof=1) / 100.0
    assert (figure, setting, bounds, worst, cutoff) == ("ac.cutoff_hz", "10", (80, 120), corner, value)
    assert sigma == pytest.approx(relative * value)
    nearest = min(value - 80, 120 - value)
    assert distance == pytest.approx(nearest / (relative * value))
    assert share == pytest.approx(0.5 * math.erfc(distance / math.sqrt(2)), rel=1e-3)


def test_outside_share_counts_both_tails():
    assert datasheet.outside_share(100.0, 10.0, 80.0, 120.0) == pytest.approx(2 * 0.02275, rel=1e-3)
    assert datasheet.outside_share(100.0, 10.0, 80.0, None) == pytest.approx(0.02275, rel=1e-3)
    assert datasheet.outside_share(100.0, 10.0, None, 110.0) == pytest.approx(0.1587, rel=1e-3)


def test_yield_of_a_crossing_outside_its_limit_is_negative_distance():
    [row] = datasheet.yield_rows(yield_case(78.0, 100.0), {"ac.cutoff_hz": (80, 120)})
    assert row[3] == "ss_0c_1v98_high" and row[6] < 0 and row[7] > 0.5


def test_yield_without_spread_fails():
    with pytest.raises(datasheet.InputError, match="no spread"):
        datasheet.yield_rows(yield_case(85.0, 112.0, samples=(100.0, 100.0)), {"ac.cutoff_hz": (80, 120)})
    with pytest.raises(datasheet.InputError, match="no recorded cutoff"):
        datasheet.yield_table(yield_case(85.0, 112.0), {})
